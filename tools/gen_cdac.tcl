#!/usr/bin/env tclsh
# Types out the CDAC: the drawn array leaf, the switch leaf and the parent that joins them
# usage: tclsh tools/gen_cdac.tcl IP_FOLDER

set unit_um 3.3
set unit_ff 16.5
set top_units 1085      ;# the 1024 units and about 1 pF of other load on the top plate, in units

# Budgets of each bottom net's capacitance to everything but top in the drawn array,
# bot9 to bot0, about 10% above the extraction's figures that the array's bench prints
set bottom_budget_pf {3.25 2.25 2.0 1.7 1.1 0.56 0.3 0.17 0.1 0.06}
set pf_per_um 0.688
set array_side 32
set ring_units [expr {4 * ($array_side + 1)}]
set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder]} {
    puts stderr "usage: tclsh tools/gen_cdac.tcl IP_FOLDER"
    exit 2
}

set bits {}
set bottoms {}
for {set i 9} {$i >= 0} {incr i -1} {
    lappend bits d$i
    lappend bottoms bot$i
}

proc mos {out name d g s b type w l} {
    set area [format %.3g [expr {$w * 0.3}]]
    set perim [format %.3g [expr {2 * $w + 0.6}]]
    puts $out "$name $d $g $s $b sg13_lv_$type w=${w}u l=${l}u ng=1 as=${area}p ad=${area}p ps=${perim}u pd=${perim}u"
}

proc driver {out tag input} {
    mos $out XD${tag}1P ${input}_n $input avdd avdd pmos 0.3 0.5
    mos $out XD${tag}1N ${input}_n $input avss avss nmos 0.3 0.13
    mos $out XD${tag}2P ${input}_p ${input}_n avdd avdd pmos 1 0.13
    mos $out XD${tag}2N ${input}_p ${input}_n avss avss nmos 0.5 0.13
}

proc header {out text} {
    puts $out "* $text, typed out by tools/gen_cdac.tcl; do not edit"
}

# Array leaf: drawn by layout/cdac_array.tcl
set out [open [file join $folder cdac_array.spice] w]
header $out "dahcorr CDAC capacitor array"
puts $out ".subckt cdac_array top [join $bottoms] avss"
puts $out "\n* unit capacitor 3.3 um square, about 16 fF, which puts low-range full scale near 280 LSB"
for {set i 0} {$i < 10} {incr i} {
    for {set k 0} {$k < (1 << $i)} {incr k} {
        puts $out "XC${i}_$k top bot$i cap_cmim w=${unit_um}u l=${unit_um}u"
    }
}
puts $out "\n* termination unit"
puts $out "XCTERM top avss cap_cmim w=${unit_um}u l=${unit_um}u"
puts $out "\n* dummy ring, both plates on avss"
for {set k 0} {$k < $ring_units} {incr k} {
    puts $out "XCD$k avss avss cap_cmim w=${unit_um}u l=${unit_um}u"
}
puts $out ".ends cdac_array"
close $out

# Switch leaf
set out [open [file join $folder cdac_switch.spice] w]
header $out "dahcorr CDAC switches"
puts $out ".subckt cdac_switch top bal vref tie pull [join $bits] [join $bottoms] avdd avss"

puts $out "\n* bottom plates: d high puts the plate at vref"
puts $out "* Each switch is sized for its load: the group's units in series with the rest of"
puts $out "* the top plate, plus the budget for the bottom net's capacitance to everything but"
puts $out "* top in the drawn array, at 0.688 pF a um of nMOS, which gives the MSB T/tau of"
puts $out "* about 8.3 over the 250 ns before a strobe at slow_cold. 0.3 um at least."
puts $out "*"
puts $out "* net   units  switched (pF)  budget (pF)  nMOS (um)"
for {set i 0} {$i < 10} {incr i} {
    set units [expr {1 << $i}]
    set switched [expr {$units * $unit_ff * (1.0 - double($units) / $top_units) / 1000.0}]
    set budget [lindex $bottom_budget_pf [expr {9 - $i}]]
    set wn [expr {max(0.3, round(($switched + $budget) / $pf_per_um / 0.01) * 0.01)}]
    dict set switch_width $i $wn
    puts $out [format "* bot%d %6d %14.3f %12.2f %10.2f" $i $units $switched $budget $wn]
}
for {set i 0} {$i < 10} {incr i} {
    set wn [dict get $switch_width $i]
    set wp [expr {2 * $wn}]
    driver $out B$i d$i
    mos $out XSV${i}N bot$i d${i}_p vref avss nmos $wn 0.13
    mos $out XSV${i}P bot$i d${i}_n vref avdd pmos $wp 0.13
    mos $out XSG${i}N bot$i d${i}_n avss avss nmos $wn 0.13
}

puts $out "\n* top plate: tied to bal, or pulled to vref below the balance level"
puts $out "* At slow_cold both halves sit near threshold at 0.5 to 0.6 V. The pull gate is"
puts $out "* 7 kohm at worst there and 0.6 kohm at vref, so the top plate reaches vref in one"
puts $out "* clock from any code; the tie gate, 5 kohm at worst, is small beside the diodes."
driver $out T tie
driver $out P pull
mos $out XTBN top tie_p bal avss nmos 7 0.13
mos $out XTBP top tie_n bal avdd pmos 14 0.13
mos $out XTVN top pull_p vref avss nmos 20 0.13
mos $out XTVP top pull_n vref avdd pmos 40 0.13
puts $out ".ends cdac_switch"
close $out

# Parent: the two leaves and the wires between them
set out [open [file join $folder cdac.spice] w]
header $out "dahcorr 10-bit binary CDAC"
puts $out ".include cdac_array.spice"
puts $out ".include cdac_switch.spice"
puts $out "\n.subckt cdac top bal vref tie pull [join $bits] avdd avss"
puts $out "Xarray top [join $bottoms] avss cdac_array"
puts $out "Xswitch top bal vref tie pull [join $bits] [join $bottoms] avdd avss cdac_switch"
puts $out "\n* wires between the array's pins and the switches"
puts $out "* The switches sit below the array's bus end: about 60 um of Metal3 for each bottom"
puts $out "* net, and 60 um of TopMetal2 from the array's top pin to the top-plate switches."
puts $out "CWTOP top avss 6f"
for {set i 9} {$i >= 0} {incr i -1} {
    puts $out "CWBOT$i bot$i avss 6f"
}
puts $out ".ends cdac"
close $out
