#!/usr/bin/env tclsh
# Types out ip/cdac.spice: ten binary groups of unit cap_cmim, a dummy unit,
# bottom-plate switches scaled to each group, and the top-plate switches.

set unit_um 3.3
set out [open [lindex $argv 0] w]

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

puts $out "* dahcorr 10-bit binary CDAC, typed out by tools/gen_cdac.tcl; do not edit"
set bits {}
for {set i 9} {$i >= 0} {incr i -1} { lappend bits d$i }
puts $out ".subckt cdac top bal vref tie pull [join $bits] avdd avss"

puts $out "\n* unit capacitor 3.3 um square, about 16 fF, which puts low-range full scale near 280 LSB"
for {set i 0} {$i < 10} {incr i} {
    for {set k 0} {$k < (1 << $i)} {incr k} {
        puts $out "XC${i}_$k top bot$i cap_cmim w=${unit_um}u l=${unit_um}u"
    }
}
puts $out "XCDUMMY top avss cap_cmim w=${unit_um}u l=${unit_um}u"

puts $out "\n* bottom plates: d high puts the plate at vref"
puts $out "* switch width follows the group down to 0.3 um; the MSB's 6.7 um is about 0.6 kohm at tt and up to 5.4 kohm at slow_cold"
for {set i 0} {$i < 10} {incr i} {
    set wn [expr {max(0.3, 6.7 / (1 << (9 - $i)))}]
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

puts $out "\n* wire load estimates"
puts $out "CWTOP top avss 220f"
for {set i 0} {$i < 10} {incr i} {
    puts $out "CWBOT$i bot$i avss [expr {max(2, 2 * (1 << $i) / 8)}]f"
}
puts $out ".ends cdac"
close $out
