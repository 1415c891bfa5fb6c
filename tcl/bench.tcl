# Decks, logs and netlists of the command benches

namespace eval ::dahcorr {}

# Environment

proc ::dahcorr::bench_env {names} {
    global env
    set values [dict create]
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            return -code error "$name is not set"
        }
        dict set values $name $env($name)
    }
    return $values
}

# ngspice runs

proc ::dahcorr::run_deck {dir name text} {
    set path [file join $dir $name.spice]
    set out [open $path w]
    puts $out $text
    close $out
    set log_path [file join $dir $name.log]
    if {[catch {exec ngspice -b $path >& $log_path} message]} {
        return -code error "ngspice failed on $name.spice: $message"
    }
    set in [open $log_path]
    set log [read $in]
    close $in
    set faults [log_faults $log]
    if {[llength $faults]} {
        return -code error "$name.log: [join $faults {; }]"
    }
    return $log
}

proc ::dahcorr::value_of {log name} {
    # The last line of that name counts, as ngspice prints a vector again after an alter.
    set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $log]
    if {![llength $values]} {
        return -code error "no value of $name in the log"
    }
    set value [lindex $values end]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        return -code error "$name is \"$value\", not a number"
    }
    return $value
}

# Netlists

proc ::dahcorr::flatten {path skip {substitutions {}}} {
    # Inlines every .include, relative to the file that names it, and leaves out the files of
    # the cells in skip, whose definitions the bench takes from the sign-off netlist. A file
    # that is missing or included twice is an error, so no definition can come in twice.
    variable flattened {}
    return [flatten_file [file normalize $path] $skip $substitutions]
}

proc ::dahcorr::flatten_file {path skip substitutions} {
    variable flattened
    if {$path in $flattened} {
        return -code error "[file tail $path] is included twice"
    }
    lappend flattened $path
    if {[catch {open $path r} channel]} {
        return -code error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split [string map $substitutions $text] \n] {
        if {![regexp -nocase {^\s*\.include\s+("?)([^"]+)\1\s*$} $line -> quote name]} {
            lappend lines $line
            continue
        }
        if {[file rootname [file tail $name]] in $skip} {
            lappend lines "* $line: from the sign-off netlist"
            continue
        }
        set child [file normalize [file join [file dirname $path] $name]]
        lappend lines [flatten_file $child $skip $substitutions]
    }
    return [join $lines \n]
}

# Cell at the window operating point

proc ::dahcorr::supplies {header netlist} {
    # Supplies and host references of a block bench, with the tail bias on ib
    return "
.include $header
.include $netlist
vavdd avdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref 50
cref vref 0 100p
iib avdd ib {ibias}
rib ib 0 1g
vhi hi 0 {dvdd}
"
}

proc ::dahcorr::window_cell {header netlist vgc vcm ypeak} {
    # Tail, drawn core and switches from the sign-off netlist, X at zero in antiphase
    # through vxd, Y at full scale through vyd. @RST@, @SHIFT@, @INPA@, @INPB@ and @STEER@
    # stand for the switch controls, and @TOP@ for the lines that load the top plate.
    return "[supplies $header $netlist]
vgc_src vgc_s 0 $vgc
rgc vgc_s vgc 1k
cgc vgc 0 100p
vxc xc 0 $vcm
vxd xd 0 dc 0 ac 0
exp xp_s xc xd 0 0.5
exn xn_s xc xd 0 -0.5
rxp xp_s xp 1k
rxn xn_s xn 1k
vyc yc 0 $vcm
vyd yd 0 dc $ypeak ac 0
eyp yp_s yc yd 0 0.5
eyn yn_s yc yd 0 -0.5
ryp yp_s yp 1k
ryn yn_s yn 1k
Xtail ib tail_out hi avdd 0 tail
vtail tail_out tail 0
Xcore gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vgc vcas pcas tail out bal
+ avdd 0 gilbert_core
Xswitch xp xn yp yn vgc vref gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vcas pcas
+ top out bal @RST@ @SHIFT@ @INPA@ @INPB@ 0 @STEER@ hi avdd 0 gilbert_switch
@TOP@
"
}

proc ::dahcorr::window_levels {dir circuit} {
    # A transient through reset into the window gives the levels of the floating gates, the
    # cascode bias and bal, with the top plate held near the balance level by 1 Mohm.
    set frame [string map {@RST@ rst @SHIFT@ shift @INPA@ inp @INPB@ inp @STEER@ steer
        @TOP@ "vtop top_s 0 0.8\nrtop top_s top 1meg noisy=0"} $circuit]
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
    set log [run_deck $dir window_frame "* cell from reset into the window\n$frame"]
    set levels [dict create]
    foreach name {gxp gxn gyp gyn vcas vbal} {
        dict set levels $name [value_of $log $name]
    }
    return $levels
}

proc ::dahcorr::held_cell {circuit holds top {inpb hi}} {
    # The cell in the window state with its floating gates and cascode bias held at the given
    # levels, the lines of top in place of @TOP@ and the low-range switch on inpb. A 1e12 H
    # inductor holds each node at its level exactly, where a few pA of leakage through the
    # noiseless 10 Gohm resistor alone would leave it tens of mV away, and above a few mHz the
    # resistor is the hold.
    set text [string map [list @RST@ 0 @SHIFT@ hi @INPA@ hi @INPB@ $inpb @STEER@ hi @TOP@ $top] \
        $circuit]
    foreach gate {gxp gxn gyp gyn vcas} {
        if {![dict exists $holds $gate]} {
            return -code error "no holding level for $gate"
        }
        append text "vhold_$gate hold_$gate 0 [number [dict get $holds $gate] $gate]\n"
        append text "rhold_$gate hold_$gate $gate 10g noisy=0\n"
        append text "lhold_$gate hold_$gate $gate 1e12\n"
    }
    return $text
}
