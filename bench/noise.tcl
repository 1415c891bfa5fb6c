# Noise at X over the window: .noise on the cell plus reset kT/C of the X gates.
# ngspice has no periodic noise analysis, so this is an estimate from the
# window-state operating point, and the bench says so.

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

set window 20e-6
set vgc 0.55
set vcm 0.5
set ypeak 0.15

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists env($name)]} {
        puts stderr "noise: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

proc run_deck {dir name text} {
    set path [file join $dir $name.spice]
    set out [open $path w]
    puts $out $text
    close $out
    if {[catch {exec ngspice -b $path >& [file join $dir $name.log]} message]} {
        puts stderr "noise: ngspice failed on $name.spice: $message"
        exit 1
    }
    set log [read [set in [open [file join $dir $name.log]]]]
    close $in
    set faults [dahcorr::log_faults $log]
    if {[llength $faults]} {
        puts stderr "noise: $name.log: [join $faults {; }]"
        exit 1
    }
    return $log
}

proc value_of {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        puts stderr "noise: no value of $name in the log"
        exit 1
    }
    return $value
}

# Cell and tail in the window state, low range, X zero, Y at full scale.
# The output goes to a noiseless 1 Mohm load at the balance level in place of
# the top plate, so the output pole stays far above the window's bandwidth.
set circuit "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vavdd avdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 50
vgc_src vgc_s 0 $vgc
rgc vgc_s vgc 1k
cgc vgc 0 100p
iib avdd ib {ibias}
rib ib 0 1g
vxc xc 0 $vcm
vxd xd 0 dc 0 ac 0
exp xp_s xc xd 0 0.5
exn xn_s xc xd 0 -0.5
rxp xp_s xp 1k
rxn xn_s xn 1k
vyp yp_s 0 [expr {$vcm + $ypeak / 2}]
vyn yn_s 0 [expr {$vcm - $ypeak / 2}]
ryp yp_s yp 1k
ryn yn_s yn 1k
vhi hi 0 {dvdd}
Xtail ib tail hi avdd 0 tail
Xcore gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vgc vcas pcas tail out bal
+ avdd 0 gilbert_core
Xswitch xp xn yp yn vgc vref gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vcas pcas
+ top out bal RST SHIFT INP INP STEER hi avdd 0 gilbert_switch
vtop top_s 0 VTOP
rtop top_s top 1meg noisy=0
"

# Step 1: a transient through reset into the window gives the gates' levels
set frame [string map {RST rst SHIFT shift INP inp STEER steer VTOP 0.8} $circuit]
append frame "
vrst rst 0 pwl(0 {dvdd} 2u {dvdd} 2.005u 0)
vsh shift 0 pwl(0 0 2.5u 0 2.505u {dvdd})
vinp inp 0 pwl(0 0 3u 0 3.005u {dvdd})
vstr steer 0 pwl(0 0 4u 0 4.005u {dvdd})
.control
tran 5n 5u
meas tran gxp find v(gxp) at=4.9u
meas tran gxn find v(gxn) at=4.9u
meas tran gyp find v(gyp) at=4.9u
meas tran gyn find v(gyn) at=4.9u
meas tran vcas find v(vcas) at=4.9u
meas tran vbal find v(bal) at=4.9u
.endc
.end
"
set log [run_deck $dir noise_frame "* noise bench, frame to the window\n$frame"]
foreach gate {gxp gxn gyp gyn vcas vbal} {
    set level($gate) [value_of $log $gate]
}

# Step 2: the same cell with its gates and cascode bias held at those levels by noiseless
# 10 Gohm resistors
set held [string map [list RST 0 SHIFT hi INP hi STEER hi VTOP $level(vbal)] $circuit]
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
