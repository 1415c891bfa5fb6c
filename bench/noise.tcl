# Noise at X over the window: .noise on the cell plus reset kT/C of the X gates.
# ngspice has no periodic noise analysis, so this is an estimate from the
# window-state operating point, and the bench says so.

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl bench.tcl]

set window 20e-6
set vgc 0.55
set vcm 0.5
set ypeak 0.15

if {[catch {dahcorr::bench_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP}} env_values]} {
    puts stderr "noise: $env_values"
    exit 1
}
set dir $env(SIGNOFF_DIR)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

proc run_deck {dir name text} {
    if {[catch {dahcorr::run_deck $dir $name $text} log]} {
        puts stderr "noise: $log"
        exit 1
    }
    return $log
}

proc value_of {log name} {
    if {[catch {dahcorr::value_of $log $name} value]} {
        puts stderr "noise: $value"
        exit 1
    }
    return $value
}

# Cell and tail in the window state, low range, X zero, Y at full scale.
# The output goes to a noiseless 1 Mohm load at the balance level in place of
# the top plate, so the output pole stays far above the window's bandwidth.
set circuit [dahcorr::window_cell $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vgc $vcm $ypeak]

# Step 1: a transient through reset into the window gives the gates' levels
if {[catch {dahcorr::window_levels $dir $circuit} levels]} {
    puts stderr "noise: $levels"
    exit 1
}
foreach gate {gxp gxn gyp gyn vcas vbal} {
    set level($gate) [dict get $levels $gate]
}

# Step 2: the same cell with its gates and cascode bias held at those levels by noiseless
# 10 Gohm resistors
set held [string map [list @RST@ 0 @SHIFT@ hi @INPA@ hi @INPB@ hi @STEER@ hi \
    @TOP@ "vtop top_s 0 $level(vbal)\nrtop top_s top 1meg noisy=0"] $circuit]
foreach gate {gxp gxn gyp gyn vcas} {
    append held "vhold_$gate hold_$gate 0 $level($gate)\n"
    append held "rhold_$gate hold_$gate $gate 10g noisy=0\n"
}
# X and the probe currents are in antiphase, so coupling between the X gates counts
# twice, as it does for the differential signal
append held "
iprobe 0 gxp dc 0 ac 0
iprobn gxn 0 dc 0 ac 0
.control
op
alter vxd acmag=1
ac lin 1 1k 1k
let gain = abs(v(top))
let c1_ct = abs(v(gxp) - v(gxn))
print gain c1_ct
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
set log [run_deck $dir noise_small "* noise bench, small signal\n$held"]
set gain [value_of $log gain]
set ratio [value_of $log c1_ct]
set total_cap [value_of $log ct]

# Window-weighted output noise, referred to X by the measured gain
set freqs {}
set density {}
foreach {row} [dahcorr::read_columns [file join $dir onoise.txt] 2] {
    lappend freqs [lindex $row 0]
    lappend density [lindex $row 1]
}
if {[llength $freqs] < 100} {
    puts stderr "noise: onoise.txt has [llength $freqs] points"
    exit 1
}
set window_v [expr {[dahcorr::window_noise $freqs $density $window] / $gain}]
set ktc_v [dahcorr::ktc_input $kelvin $total_cap [expr {$ratio * $total_cap}]]

puts "note: an estimate from .noise at the window operating point plus reset kT/C, not a periodic noise analysis"
puts "noise_window_uv = [format %.4g [expr {$window_v * 1e6}]]"
puts "noise_ktc_uv = [format %.4g [expr {$ktc_v * 1e6}]]"
puts "gain = [format %.4g $gain]"
puts "c1_ct = [format %.4g $ratio]"
puts "gate_cap_pf = [format %.4g [expr {$total_cap * 1e12}]]"
puts "noise_uv = [format %.4g [expr {[dahcorr::rss $window_v $ktc_v] * 1e6}]]"
