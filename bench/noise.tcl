# Noise at X: the window's figure and the whole conversion's, quantization excluded.
# ngspice has no periodic noise analysis, so every term is an estimate from .noise at the
# operating point of its phase, or a kT/C, and the bench says so.

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl model.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

dahcorr::post noise {
    set corner [bench_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP}]
    dict with corner {}
    set dir $SIGNOFF_DIR
    set kelvin [expr {$SIGNOFF_TEMP + 273.15}]
    set window 20e-6
    set vgc 0.55
    set vcm 0.5
    set ypeak 0.15

    # Window operating point
    # Cell and tail in the window state, low range, X zero, Y at full scale. A transient
    # through reset into the window gives the levels of the floating gates and vcas.
    set circuit [window_cell $SIGNOFF_HEADER $SIGNOFF_NETLIST $vgc $vcm $ypeak]
    set levels [window_levels $dir $circuit]
    set vbal [dict get $levels vbal]
    set holds [dict filter $levels key gxp gxn gyp gyn vcas]

    # Cell small signal and noise
    # The output goes to a noiseless 1 Mohm load at the balance level in place of the top
    # plate, so the output pole stays far above the window's bandwidth. X and the probe
    # currents are in antiphase, so coupling between the X gates counts twice, as it does
    # for the differential signal.
    set deck [held_cell $circuit $holds "vtop top_s 0 $vbal\nrtop top_s top 1meg noisy=0"]
    append deck "
iprobe 0 gxp dc 0 ac 0
iprobn gxn 0 dc 0 ac 0
.control
op
"
    foreach gate {gxp gxn gyp gyn vcas} {
        append deck "let held_$gate = v($gate)\nprint held_$gate\n"
    }
    append deck "
alter vxd acmag=1
ac lin 1 1k 1k
let gain = abs(v(top))
let c1_ct = abs(v(gxp) - v(gxn))
print gain c1_ct
alter rtop r=1
ac lin 1 1k 1k
let gm = abs(i(vtop))
print gm
alter rtop r=1meg
alter vxd acmag=0
alter iprobe acmag=1
alter iprobn acmag=1
ac lin 1 100k 100k
let ct = 2 / (2 * pi * 100e3 * abs(v(gxp) - v(gxn)))
print ct
alter iprobe acmag=0
alter iprobn acmag=0
noise v(top) vxd dec 20 1 100meg
setplot previous
wrdata [file join $dir onoise.txt] onoise_spectrum
.endc
.end
"
    set log [run_deck $dir noise_small "* noise bench, cell small signal and noise\n$deck"]
    set reached [dict create]
    foreach gate {gxp gxn gyp gyn vcas} {
        dict set reached $gate [value_of $log held_$gate]
    }
    set hold_error [level_error $holds $reached]
    if {$hold_error > 1e-3} {
        error "a held level is [format %.2f [expr {1e3 * $hold_error}]] mV from the transient's"
    }
    set gain [positive [value_of $log gain] gain]
    set ratio [positive [value_of $log c1_ct] C1/CT]
    set total_cap [positive [value_of $log ct] CT]
    set gm [positive [value_of $log gm] transconductance]

    # Window capacitance
    # The CDAC and the wire on the top plate, with the cell steered to it. The preamp's input
    # adds a few tens of fF to 25 pF and is left off, as its floating hold and tail would
    # leave the operating point to a transient ramp at slow_cold.
    set deck [held_cell $circuit $holds "
[upper_levels $::root $SIGNOFF_NETLIST cdac]
Xdac top bal vref 0 0 hi 0 0 0 0 0 0 0 0 0 avdd 0 cdac
cwire top 0 100f
rdc top top_dc 1g noisy=0
vdc top_dc 0 $vbal
iac 0 top dc 0 ac 1"]
    append deck "
.control
ac lin 1 10k 10k
let c_window = imag(1 / v(top)) / (2 * pi * 10e3)
print c_window
.endc
.end
"
    set log [run_deck $dir noise_window_cap "* noise bench, window capacitance\n$deck"]
    set c_window [positive [value_of $log c_window] "window capacitance"]

    # X to the top plate
    # The gain into 1 Mohm over the short-circuit gm gives 1 Mohm in parallel with the
    # cell's output resistance, and so its output conductance.
    set g_out [expr {max(0.0, $gm / $gain - 1e-6)}]
    set top_gain [integrator_gain $gm $g_out $window $c_window]

    # Comparator
    # The preamp's noise over its own bandwidth with the latch as its load, and the hold's
    # capacitance as sampled when the top plate and hold are released from bal.
    set log [run_deck $dir noise_preamp "* noise bench, preamp noise\n[noise_deck \
        $SIGNOFF_HEADER $SIGNOFF_NETLIST $vbal released]"]
    set preamp_gain [positive [value_of $log gain] "preamp gain"]
    set preamp_v [expr {[positive [value_of $log onoise_total] "preamp output noise"] \
        / $preamp_gain}]
    set log [run_deck $dir noise_hold "* noise bench, hold capacitance\n[hold_deck \
        $SIGNOFF_HEADER $SIGNOFF_NETLIST $vbal]"]
    set c_hold [positive [value_of $log c_hold] "hold capacitance"]

    # Latch
    # Drain current noise of the pair at the middle of its integration phase, averaged over
    # the integration time; an estimate, since the phase is a transient.
    set spectrum [file join $dir latch_noise.txt]
    set log [run_deck $dir noise_latch "* noise bench, latch integration phase\n[latch_deck \
        $SIGNOFF_HEADER $SIGNOFF_NETLIST $vbal $spectrum]"]
    lassign [latch_input_noise $log $spectrum] latch_v latch_time
    set latch_cp [value_of $log latch_cp]
    set latch_over [expr {[value_of $log latch_id] / [value_of $log latch_gm]}]

    # Cell over the window, referred to X by the gain into the same load
    set freqs {}
    set density {}
    foreach row [read_columns [file join $dir onoise.txt] 2] {
        lappend freqs [lindex $row 0]
        lappend density [lindex $row 1]
    }
    if {[llength $freqs] < 100} {
        error "onoise.txt has [llength $freqs] points"
    }
    set window_v [expr {[window_noise $freqs $density $window] / $gain}]
    set ktc_v [ktc_input $kelvin $total_cap [expr {$ratio * $total_cap}]]

    # Terms at X
    # Top-plate terms over the integrator's gain, latch terms over the preamp's as well
    set preamp_x [expr {$preamp_v / $top_gain}]
    set hold_x [expr {[ktc_voltage $kelvin $c_hold] / $top_gain}]
    set latch_x [expr {$latch_v / $preamp_gain / $top_gain}]
    set release_x [expr {[ktc_voltage $kelvin $c_window] / $top_gain}]

    puts "note: every term is an estimate from .noise at the operating point of its phase or a kT/C, not a periodic noise analysis"
    puts "note: X to top plate = gm tau (1 - exp(-T/tau)) / C_window, gm the cell's short-circuit AC transconductance, tau = C_window / g_out, T = 20 us"
    puts "note: the latch term is a hand estimate, its pair's drain current noise averaged over t = Cp V_Tn / I"
    return [list \
        noise_window_uv [expr {$window_v * 1e6}] \
        noise_ktc_uv [expr {$ktc_v * 1e6}] \
        noise_uv [expr {[rss $window_v $ktc_v] * 1e6}] \
        noise_preamp_uv [expr {$preamp_x * 1e6}] \
        noise_hold_uv [expr {$hold_x * 1e6}] \
        noise_latch_uv [expr {$latch_x * 1e6}] \
        noise_release_uv [expr {$release_x * 1e6}] \
        conversion_uv [expr {[rss $window_v $ktc_v $preamp_x $hold_x $latch_x $release_x] * 1e6}] \
        hold_error_mv [expr {$hold_error * 1e3}] \
        gain $gain \
        gm_ns [expr {$gm * 1e9}] \
        top_gain $top_gain \
        c_window_pf [expr {$c_window * 1e12}] \
        c_hold_pf [expr {$c_hold * 1e12}] \
        preamp_gain $preamp_gain \
        preamp_top_uv [expr {$preamp_v * 1e6}] \
        latch_input_uv [expr {$latch_v * 1e6}] \
        latch_time_ps [expr {$latch_time * 1e12}] \
        latch_cp_ff [expr {$latch_cp * 1e15}] \
        latch_i_over_gm_mv [expr {$latch_over * 1e3}] \
        c1_ct $ratio \
        gate_cap_pf [expr {$total_cap * 1e12}]]
}
