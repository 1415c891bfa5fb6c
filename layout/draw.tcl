# Drawing helpers shared by the layout scripts, in um

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xl [snap [expr {min($x0, $x1)}]]
    set xh [snap [expr {max($x0, $x1)}]]
    set yl [snap [expr {min($y0, $y1)}]]
    set yh [snap [expr {max($y0, $y1)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc centred {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Lower metal widened along x and upper metal along y, as in the kit's via procs
proc via {type x y} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}
    lassign [dict get $metals $type] lower upper
    switch $type {
        via5 {
            centred m5 $x $y 0.82 0.82
            centred m6 $x $y 1.64 1.64
            centred via5 $x $y 0.62 0.62
        }
        via6 {
            centred m6 $x $y 2.0 2.0
            centred m7 $x $y 2.0 2.0
            centred via6 $x $y 1.9 1.9
        }
        default {
            centred $lower $x $y 0.3 0.21
            centred $upper $x $y 0.21 0.3
            centred $type $x $y 0.2 0.2
        }
    }
}

# Intermediate metals get pads of the minimum area
proc via_stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via via$n $x $y
        if {$n > $from} {centred m$n $x $y 0.4 0.4}
    }
}

proc pin {name layer x y} {
    global ports
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# One generator call into a cell of its own
proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
}

proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    }
}

