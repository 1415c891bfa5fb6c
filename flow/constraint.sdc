# Control logic constraints: 2 MHz clock, port budgets against the analog blocks and the host
# Port delays count from the mean clock arrival at the registers once the tree is built
# (flow/post_cts.tcl reads this file again then).

source /opt/signoff/sdc.tcl

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers, loads and the cells' fanout limit
set host_inputs [get_ports {en range_hi chop}]
set analog_outputs [get_ports {rst shift inp_a inp_b tie pull steer pre_en tail_on swap dac[*]}]
set host_outputs [get_ports {code[*] valid}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en range_hi chop cmp}]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

set outside [at_mean_arrival clk]

# Host inputs settle within half the period.
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0 $host_inputs

# The latch fires on the falling edge (half the period) and its decision is given 100 ns,
# so cmp is late by 70% of the period. It resets as strobe falls, after the rising edge.
set_input_delay {*}$outside -max [expr {0.7 * $clk_period}] [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# Switch controls and the DAC word: the logic has the first 10% of the period, and the
# analog blocks the rest (the DAC settles for 200 ns before the latch fires).
set_output_delay {*}$outside -max [expr {0.9 * $clk_period}] $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# Code and valid: the host samples them on the next rising edge and takes half the period.
set_output_delay {*}$outside -max [expr {0.5 * $clk_period}] $host_outputs
set_output_delay {*}$outside -min 0 $host_outputs

# Latch strobe
# strobe = ~clk & trial is one gate (flow/strobe_gate.tcl); any other netlist stops the flow here.
# strobe_gate.tcl is found beside this file through DAHCORR_SDC, as the flow reads a copy of it.
source [file join [file dirname $::env(DAHCORR_SDC)] strobe_gate.tcl]
set strobe_gate [get_full_name [strobe_gate]]

# Gating check, typed out because OpenSTA infers one only where the gated clock reaches a
# register: trial must settle before clk falls at the gate (setup, the same clock) and must
# not change before clk has risen there (hold, the edge that launches it). The multicycle
# paths move the data checks from their default edges onto those two.
set_data_check -fall_from [get_pins $strobe_gate/A] -to [get_pins $strobe_gate/B_N] -setup 0
set_data_check -rise_from [get_pins $strobe_gate/A] -to [get_pins $strobe_gate/B_N] -hold 0
set_multicycle_path -setup 1 -through [get_pins $strobe_gate/B_N]
set_multicycle_path -hold -1 -through [get_pins $strobe_gate/B_N]
