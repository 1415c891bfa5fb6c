# Channel model against the transistors at one corner
#
#   tclsh bench/model.tcl                 block benches, the model, and three transistor frames
#   tclsh bench/model.tcl --model-only    block benches and the model, without the transistor
#                                         frames, for the model's own figures
# The model's figures are the same in both, from the same block benches and seed.

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl model.tcl]

if {$argv ni {{} --model-only}} {
    puts stderr "usage: tclsh bench/model.tcl ?--model-only?"
    exit 1
}
set ::model_only [expr {$argv eq "--model-only"}]

dahcorr::post [expr {$::model_only ? "model_blocks" : "model"}] {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set corner [bench_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP
        SIGNOFF_IBIAS SIGNOFF_VREF SIGNOFF_VDD PDK_ROOT}]
    dict with corner {}

    # The comparator noise draws from the run's seed, which is empty without mismatch
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
    set dir $SIGNOFF_DIR
    set thermal [thermal_voltage $SIGNOFF_TEMP]
    set vgc 0.55
    set vcm 0.5
    set ypeak 0.15

    # The CDAC above its leaves, from ip/cdac.spice
    set parent [upper_levels $root $SIGNOFF_NETLIST cdac]

    # Window operating point
    set circuit [window_cell $SIGNOFF_HEADER $SIGNOFF_NETLIST $vgc $vcm $ypeak]
    set levels [window_levels $dir $circuit]
    dict with levels {}

    # Cell currents with the gates forced about their window levels
    # The top plate is held at bal, then 50 mV either side of it, as in the leak bench.
    set forced [string map [list @RST@ 0 @SHIFT@ hi @INPA@ hi @INPB@ hi @STEER@ hi \
        @TOP@ "vtop top 0 $vbal"] $circuit]
    set gx [expr {($gxp + $gxn) / 2}]
    set gy [expr {($gyp + $gyn) / 2}]
    append forced "
vxg xg 0 0
vyg yg 0 [expr {$gyp - $gyn}]
bgxp gxp 0 v=$gx+0.5*v(xg)
bgxn gxn 0 v=$gx-0.5*v(xg)
bgyp gyp 0 v=$gy+0.5*v(yg)
bgyn gyn 0 v=$gy-0.5*v(yg)
vcas_hold vcas 0 $vcas
.control
[cell_steps $vbal [expr {$gyp - $gyn}]]
.endc
.end
"
    set log [run_deck $dir model_cell "* model bench, cell currents at the window operating point\n$forced"]
    set currents [dict create]
    foreach name {base tail up down x_plus x_minus x_high x_low y_plus y_minus y_high y_low zero} {
        dict set currents $name [value_of $log i_$name]
    }
    set cell [cell_parameters $currents $thermal 0.002 0.3 0.05]

    # Gate dividers of both ranges and the window capacitance
    # The preamp is left off the top plate here. Its input adds a few tens of fF to 25 pF, and
    # its floating hold and tail leave the operating point to a transient ramp at slow_cold.
    set held [held_cell $circuit $levels "
$parent
Xdac top bal vref 0 0 hi 0 0 0 0 0 0 0 0 0 avdd 0 cdac
cwire top 0 100f
rdc top top_dc 1g noisy=0
vdc top_dc 0 $vbal
iac 0 top dc 0 ac 0" inpb]
    append held "
vinpb inpb 0 {dvdd}
.control
[divider_steps low]
alter iac acmag=1
ac lin 1 10k 10k
let c_window = imag(1 / v(top)) / (2 * pi * 10e3)
print c_window
alter iac acmag=0
alter vinpb dc=0
[divider_steps high]
.endc
.end
"
    set log [run_deck $dir model_ac "* model bench, gate dividers and window capacitance\n$held"]
    set dividers [dict create]
    foreach name {c1_ct_x_low c1_ct_y_low c1_ct_x_high c1_ct_y_high c_window} {
        dict set dividers $name [positive [value_of $log $name] $name]
    }

    # DAC step and comparator offset
    # Top plate and hold are released from bal at 1 us and the preamp is powered at 2 us, as at
    # k = 7 and k = 48. The word then goes from all zero to all one.
    set log [run_deck $dir model_dac "* model bench, DAC step and comparator offset\n[dac_deck \
        $SIGNOFF_HEADER $SIGNOFF_NETLIST $parent $vbal]"]
    set offset [expr {[value_of $log top_held] - [value_of $log hold_held]
        - [value_of $log top_tied] + [value_of $log hold_tied]}]
    set lsb_per_vref [expr {([value_of $log top_full] - [value_of $log top_zero]) / 1023.0
        / $SIGNOFF_VREF}]
    positive $lsb_per_vref "DAC step"

    # CDAC bit weights
    # The array bench's deck on cdac_array, each bit over the mean unit that the DAC step holds
    set log [run_deck $dir model_weights "* model bench, CDAC bit weights\n[weights_deck $root \
        $SIGNOFF_HEADER $SIGNOFF_NETLIST]"]
    set weights [bit_weights [dict get [cdac_weights $log] bits]]

    # Comparator noise
    # The preamp's noise with the latch as its load, the kT/C that the hold keeps from bal, and
    # the estimate of the latch's integration-phase noise over the preamp's gain.
    set log [run_deck $dir model_noise "* model bench, comparator noise\n[noise_deck \
        $SIGNOFF_HEADER $SIGNOFF_NETLIST $vbal]"]
    set preamp_gain [positive [value_of $log gain] "preamp gain"]
    set preamp_noise [expr {[positive [value_of $log onoise_total] "output noise"] / $preamp_gain}]
    set spectrum [file join $dir latch_noise.txt]
    set log [run_deck $dir model_latch "* model bench, latch integration phase\n[latch_deck \
        $SIGNOFF_HEADER $SIGNOFF_NETLIST $vbal $spectrum]"]
    set latch_noise [lindex [latch_input_noise $log $spectrum] 0]
    set cmp_noise [rss $preamp_noise [expr {$latch_noise / $preamp_gain}]]

    # Model frames
    set parameters [dict create \
        TAIL_GAIN [expr {[dict get $cell it] / $SIGNOFF_IBIAS}] \
        KAPPA_X [dict get $cell kappa_x] \
        KAPPA_Y [dict get $cell kappa_y] \
        C1_CT_X_LOW [dict get $dividers c1_ct_x_low] \
        C1_CT_X_HIGH [dict get $dividers c1_ct_x_high] \
        C1_CT_Y_LOW [dict get $dividers c1_ct_y_low] \
        C1_CT_Y_HIGH [dict get $dividers c1_ct_y_high] \
        I_OFFSET [dict get $cell i_offset] \
        C_WINDOW [dict get $dividers c_window] \
        R_OUT_UP [dict get $cell r_out_up] \
        R_OUT_DOWN [dict get $cell r_out_down] \
        LSB_PER_VREF $lsb_per_vref \
        CMP_OFFSET $offset \
        CMP_NOISE $cmp_noise]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        dict set parameters WEIGHT_$bit [lindex $weights $bit]
    }
    set stimulus [model_stimulus $ypeak 0.6 11]
    set frames [run_model $root $dir [dict merge $parameters [dict create SEED $seed \
        TEMP_C $SIGNOFF_TEMP IBIAS $SIGNOFF_IBIAS VREF $SIGNOFF_VREF VDD $SIGNOFF_VDD]] $stimulus]
    if {$::model_only} {
        return [model_figures $frames $parameters]
    }

    # Transistor frames: settling, then the positive and negative low-range full scale
    # The harness and the levels above the leaf cells are read from bench/ and ip/ with the leaf
    # files left out, so every leaf is the sign-off netlist's; a second definition would show as
    # "redefinition" in the log and stop the bench.
    set skip [netlist_cells $SIGNOFF_NETLIST]
    set harness [flatten [file join $root bench channel.inc] $skip \
        [list {$ROOT} $root {$PDK_ROOT} $PDK_ROOT]]
    run_deck $dir model_frames "* model bench, transistor frames
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$harness
[frames_deck $dir $vcm $ypeak]"
    set codes [read_codes [file join $dir codes.txt]]

    return [compare_frames $frames $codes $parameters]
}
