# Power of the routed logic at the typical corner: typical Liberty, the flow's final netlist,
# parasitics and constraints (the 2 MHz clock), by report_power in Watts.
# Activity, in transitions a clock: the clock as defined; en, range_hi and chop held, as in a run
# of frames; cmp 0.5, above the 0.31 of a frame (a decision and a reset in each of the ten
# trials); every other net 0.1, above the 0.06 that a frame's register toggles give (about 3.1 a
# clock over 55 registers, most of them in the six-bit counter).

set results $::env(RESULTS_DIR)
read_liberty $::env(TYP_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_power_activity -global -activity 0.1
set_power_activity -input_ports [get_ports {en range_hi chop}] -activity 0
set_power_activity -input_ports [get_ports cmp] -activity 0.5
report_power -digits 6
