# Substrate-tie distance, wide-line spacing and Via4 to MIM, measured on a GDS

namespace eval ::dahcorr::layout {
    # GDS layer and datatype of each layer read, as the kit's KLayout deck reads them
    variable layers {
        activ       {1 0}
        nsd_block   {7 21}
        psd         {14 0}
        nwell       {31 0}
        pwell_block {46 21}
        metal1      {8 0}
        metal2      {10 0}
        metal3      {30 0}
        metal4      {50 0}
        metal5      {67 0}
        topmetal2   {134 0}
        via4        {66 0}
        mim         {36 0}
        inductor    {27 0}
    }

    # Wide-line rules: name, layers, width, parallel run and space in um.
    # Width and run must both be exceeded, as in the kit's deck. The deck's check,
    # shielded as KLayout's default is, misses a space between two wide lines;
    # such pairs are measured here like any other.
    variable wide_rules {
        wide_m1  {metal1}                             0.3  1.0  0.22
        wide_mn  {metal2 metal3 metal4 metal5}        0.39 1.0  0.24
        wide10   {metal1 metal2 metal3 metal4 metal5} 10.0 10.0 0.6
        wide_tm2 {topmetal2}                          5.0  50.0 5.0
    }

    # Spaces are looked for up to this far, in um
    variable reach {metal1 5 metal2 5 metal3 5 metal4 5 metal5 5 topmetal2 20}

    # Via4 to MIM space, in um
    variable via4_mim_space 0.81

    # The farthest point from a tie is found within this, in um
    variable tie_tolerance 0.002

    # Printed in place of a distance or a margin where there is nothing to
    # measure: no tie for an N+ area, no wide pair within reach, no MIM for a via.
    # A layout with no N+ at all (a capacitor array) has no LU.b distance: it
    # prints lub_nplus_um2 = 0 and no lub_max_um, so that a tie_distance row on
    # it fails for want of its figure instead of passing on a made-up one.
    variable nothing 1000

    # Cells the tie search may split before it gives up
    variable tie_cells 2000000
}

# GDSII reading

proc ::dahcorr::layout::real8 {bytes} {
    # Excess-64 base-16 floating point
    binary scan $bytes Wu word
    set mantissa [expr {$word & 0x00ffffffffffffff}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set value [expr {$mantissa / double(1 << 56) * 16.0 ** ($exponent - 64)}]
    return [expr {$word >> 63 ? -$value : $value}]
}

proc ::dahcorr::layout::read_gds {path} {
    # Returns a dict: meters (per database unit) and cells, each cell a dict of
    # shapes (layer name to rectangles) and refs (instances)
    variable layers
    if {![file isfile $path]} {
        return -code error "$path is missing"
    }
    foreach {name pair} $layers {
        set wanted([join $pair /]) $name
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]

    # Record types that carry nothing measured
    set ignored {
        0x01 0x02 0x16 0x17 0x19 0x1f 0x20 0x22 0x23 0x26 0x2a 0x2b 0x2c 0x2e 0x2f
        0x32 0x33 0x34 0x36 0x37 0x38 0x39 0x3a 0x3b
    }
    foreach type $ignored {
        set skip([expr {$type}]) 1
    }

    set cells [dict create]
    set meters ""
    set cell ""
    set element ""
    set ended 0
    set count 0
    set offset 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            return -code error "[file tail $path] is truncated at byte $offset"
        }
        binary scan $data "@${offset}Sucucu" length type kind
        if {$count == 0 && ($type != 0 || $length != 6)} {
            return -code error "[file tail $path] is not a GDSII file"
        }
        if {$length < 4 || $length % 2} {
            return -code error "[file tail $path]: garbled record at byte $offset (length $length)"
        }
        if {$offset + $length > $size} {
            return -code error "[file tail $path] is truncated: the record at byte $offset runs past the end"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        set where "[file tail $path] byte $offset"
        incr offset $length
        incr count

        switch -- $type {
            0 {
                if {$count != 1} {
                    return -code error "$where: HEADER out of place"
                }
            }
            3 {
                if {[string length $body] != 16} {
                    return -code error "$where: UNITS of [string length $body] bytes"
                }
                set meters [real8 [string range $body 8 15]]
                if {!($meters > 0)} {
                    return -code error "$where: database unit $meters m"
                }
            }
            4 {
                if {$cell ne ""} {
                    return -code error "$where: ENDLIB inside cell $cell"
                }
                set ended 1
                break
            }
            5 {
                if {$cell ne ""} {
                    return -code error "$where: BGNSTR inside cell $cell"
                }
                set cell "\0"
            }
            6 {
                if {$cell ne "\0"} {
                    return -code error "$where: STRNAME out of place"
                }
                set cell [string trimright $body "\0"]
                if {$cell eq "" || [dict exists $cells $cell]} {
                    return -code error "$where: cell name \"$cell\" is empty or used twice"
                }
                dict set cells $cell [dict create shapes [dict create] refs {}]
            }
            7 {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} {
                    return -code error "$where: ENDSTR out of place"
                }
                set cell ""
            }
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} {
                    return -code error "$where: element out of place"
                }
                set element [dict get {8 boundary 9 path 10 sref 11 aref 12 text 21 node 45 box} $type]
                set item [dict create]
            }
            13 - 14 - 33 {
                if {$element eq "" || [string length $body] != 2} {
                    return -code error "$where: garbled LAYER, DATATYPE or PATHTYPE"
                }
                binary scan $body S value
                dict set item [dict get {13 layer 14 datatype 33 pathtype} $type] $value
            }
            15 - 48 - 49 {
                if {$element eq "" || [string length $body] != 4} {
                    return -code error "$where: garbled WIDTH or extension"
                }
                binary scan $body I value
                dict set item [dict get {15 width 48 begin 49 end} $type] $value
            }
            16 {
                if {$element eq "" || [string length $body] % 8} {
                    return -code error "$where: garbled XY"
                }
                binary scan $body I* values
                dict set item xy $values
            }
            17 {
                if {$element eq ""} {
                    return -code error "$where: ENDEL out of place"
                }
                if {[catch {add_element cells $cell $element $item wanted} message]} {
                    return -code error "$where: cell $cell: $message"
                }
                set element ""
            }
            18 {
                if {$element eq ""} {
                    return -code error "$where: SNAME out of place"
                }
                dict set item sname [string trimright $body "\0"]
            }
            19 {
                if {$element ne "aref" || [string length $body] != 4} {
                    return -code error "$where: garbled COLROW"
                }
                binary scan $body SS columns rows
                dict set item colrow [list $columns $rows]
            }
            26 {
                if {$element eq "" || [string length $body] != 2} {
                    return -code error "$where: garbled STRANS"
                }
                binary scan $body Su flags
                dict set item strans $flags
            }
            27 - 28 {
                if {$element eq "" || [string length $body] != 8} {
                    return -code error "$where: garbled MAG or ANGLE"
                }
                dict set item [dict get {27 mag 28 angle} $type] [real8 $body]
            }
            default {
                if {![info exists skip($type)]} {
                    return -code error "$where: unknown record type $type"
                }
            }
        }
    }
    if {!$ended} {
        return -code error "[file tail $path] is truncated: no ENDLIB"
    }
    if {$meters eq ""} {
        return -code error "[file tail $path] has no UNITS"
    }
    return [dict create meters $meters cells $cells]
}

proc ::dahcorr::layout::add_element {cells_name cell element item wanted_name} {
    upvar 1 $cells_name cells $wanted_name wanted
    if {![dict exists $item xy]} {
        if {$element in {text node box}} {
            return
        }
        return -code error "$element without XY"
    }
    set xy [dict get $item xy]
    switch -- $element {
        boundary - path {
            if {![dict exists $item layer] || ![dict exists $item datatype]} {
                return -code error "$element without LAYER or DATATYPE"
            }
            set key [dict get $item layer]/[dict get $item datatype]
            if {![info exists wanted($key)]} {
                return
            }
            set layer $wanted($key)
            if {$element eq "boundary"} {
                set rects [polygon_rects $xy "boundary on $layer"]
            } else {
                set rects [path_rects $item "path on $layer"]
            }
            set shapes [dict get $cells $cell shapes]
            dict lappend shapes $layer {*}$rects
            dict set cells $cell shapes $shapes
        }
        sref - aref {
            if {![dict exists $item sname]} {
                return -code error "$element without SNAME"
            }
            set flags [expr {[dict exists $item strans] ? [dict get $item strans] : 0}]
            if {$flags & 0x0006} {
                return -code error "absolute magnification or angle is not handled"
            }
            if {[dict exists $item mag] && abs([dict get $item mag] - 1.0) > 1e-12} {
                return -code error "magnification [dict get $item mag] is not handled"
            }
            set angle [expr {[dict exists $item angle] ? [dict get $item angle] : 0.0}]
            set quarter [expr {round($angle / 90.0)}]
            if {abs($angle - 90.0 * $quarter) > 1e-9} {
                return -code error "rotation by $angle degrees is not handled"
            }
            set quarter [expr {$quarter % 4}]
            set reflect [expr {($flags & 0x8000) != 0}]
            set child [dict get $item sname]
            if {$element eq "sref"} {
                if {[llength $xy] != 2} {
                    return -code error "SREF with [llength $xy] coordinates"
                }
                set origins [list $xy]
            } else {
                if {[llength $xy] != 6 || ![dict exists $item colrow]} {
                    return -code error "AREF without COLROW or three points"
                }
                lassign [dict get $item colrow] columns rows
                lassign $xy x0 y0 xc yc xr yr
                if {$columns < 1 || $rows < 1} {
                    return -code error "AREF of $columns by $rows"
                }
                foreach {name delta count} [list cx [expr {$xc - $x0}] $columns \
                        cy [expr {$yc - $y0}] $columns rx [expr {$xr - $x0}] $rows \
                        ry [expr {$yr - $y0}] $rows] {
                    if {$delta % $count} {
                        return -code error "AREF pitch off the database grid"
                    }
                    set $name [expr {$delta / $count}]
                }
                set origins {}
                for {set i 0} {$i < $columns} {incr i} {
                    for {set j 0} {$j < $rows} {incr j} {
                        lappend origins [list [expr {$x0 + $i * $cx + $j * $rx}] \
                            [expr {$y0 + $i * $cy + $j * $ry}]]
                    }
                }
            }
            set refs [dict get $cells $cell refs]
            foreach origin $origins {
                lappend refs [list $child $reflect $quarter {*}$origin]
            }
            dict set cells $cell refs $refs
        }
    }
}

proc ::dahcorr::layout::polygon_rects {xy what} {
    # Manhattan polygon to rectangles, by horizontal slabs, nonzero winding
    if {[llength $xy] % 2} {
        return -code error "$what has an odd coordinate count"
    }
    if {[lindex $xy 0] == [lindex $xy end-1] && [lindex $xy 1] == [lindex $xy end]} {
        set xy [lrange $xy 0 end-2]
    }
    set count [expr {[llength $xy] / 2}]
    if {$count < 3} {
        return -code error "$what has $count points"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set x1 [lindex $xy [expr {2 * $i}]]
        set y1 [lindex $xy [expr {2 * $i + 1}]]
        set k [expr {($i + 1) % $count}]
        set x2 [lindex $xy [expr {2 * $k}]]
        set y2 [lindex $xy [expr {2 * $k + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            return -code error "$what is not Manhattan at ($x1, $y1) to ($x2, $y2)"
        }
        lappend ys $y1
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] \
                [expr {$y2 > $y1 ? 1 : -1}]]
        }
    }
    set ys [lsort -integer -unique $ys]

    # Slabs, each joined to the rectangle below where the span is the same
    set rects {}
    set open [dict create]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top direction
            if {$bottom <= $low && $top >= $high} {
                lappend crossings [list $x $direction]
            }
        }
        set next [dict create]
        set winding 0
        foreach crossing [lsort -integer -index 0 $crossings] {
            lassign $crossing x direction
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set start $x
            } elseif {$before != 0 && $winding == 0 && $x > $start} {
                set span "$start $x"
                if {[dict exists $open $span]} {
                    set index [dict get $open $span]
                    lset rects $index 3 $high
                } else {
                    set index [llength $rects]
                    lappend rects [list $start $low $x $high]
                }
                dict set next $span $index
            }
        }
        set open $next
    }
    return $rects
}

proc ::dahcorr::layout::path_rects {item what} {
    # Manhattan path to one rectangle a segment, with mitred corners
    set width [expr {abs([dict exists $item width] ? [dict get $item width] : 0)}]
    set type [expr {[dict exists $item pathtype] ? [dict get $item pathtype] : 0}]
    set xy [dict get $item xy]
    if {$width == 0 || [llength $xy] < 4} {
        return {}
    }
    if {$width % 2} {
        return -code error "$what of odd width $width is not handled"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 {
            set begin 0
            set end 0
        }
        2 {
            set begin $half
            set end $half
        }
        4 {
            set begin [expr {[dict exists $item begin] ? [dict get $item begin] : 0}]
            set end [expr {[dict exists $item end] ? [dict get $item end] : 0}]
        }
        default {
            return -code error "$what of path type $type is not handled"
        }
    }
    set last [expr {[llength $xy] / 2 - 2}]
    set rects {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            return -code error "$what is not Manhattan at ($x1, $y1) to ($x2, $y2)"
        }
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        }
        set before [expr {$i == 0 ? $begin : $half}]
        set after [expr {$i == $last ? $end : $half}]
        if {$y1 == $y2} {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            set a [expr {$x1 - $sign * $before}]
            set b [expr {$x2 + $sign * $after}]
            lappend rects [list [expr {min($a, $b)}] [expr {$y1 - $half}] \
                [expr {max($a, $b)}] [expr {$y1 + $half}]]
        } else {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            set a [expr {$y1 - $sign * $before}]
            set b [expr {$y2 + $sign * $after}]
            lappend rects [list [expr {$x1 - $half}] [expr {min($a, $b)}] \
                [expr {$x1 + $half}] [expr {max($a, $b)}]]
        }
    }
    return $rects
}

# Hierarchy

proc ::dahcorr::layout::transform {rects reflect quarter dx dy} {
    # Reflection about x first, then rotation by quarter turns, then the shift
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$reflect} {
            lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
        }
        switch -- $quarter {
            0 {
                lappend result [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                    [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
            1 {
                lappend result [list [expr {$dx - $y2}] [expr {$x1 + $dy}] \
                    [expr {$dx - $y1}] [expr {$x2 + $dy}]]
            }
            2 {
                lappend result [list [expr {$dx - $x2}] [expr {$dy - $y2}] \
                    [expr {$dx - $x1}] [expr {$dy - $y1}]]
            }
            3 {
                lappend result [list [expr {$y1 + $dx}] [expr {$dy - $x2}] \
                    [expr {$y2 + $dx}] [expr {$dy - $x1}]]
            }
        }
    }
    return $result
}

proc ::dahcorr::layout::flatten {library top} {
    # Layer name to rectangles in the top cell's coordinates
    set cells [dict get $library cells]
    if {![dict exists $cells $top]} {
        return -code error "cell $top is not in the file"
    }
    set memo [dict create]
    return [flatten_cell $cells $top memo {}]
}

proc ::dahcorr::layout::flatten_cell {cells cell memo_name path} {
    upvar 1 $memo_name memo
    if {[dict exists $memo $cell]} {
        return [dict get $memo $cell]
    }
    if {$cell in $path} {
        return -code error "cell $cell contains itself"
    }
    lappend path $cell
    set shapes [dict get $cells $cell shapes]
    foreach ref [dict get $cells $cell refs] {
        lassign $ref child reflect quarter dx dy
        if {![dict exists $cells $child]} {
            return -code error "cell $cell places $child, which is not in the file"
        }
        set inner [flatten_cell $cells $child memo $path]
        dict for {layer rects} $inner {
            dict lappend shapes $layer {*}[transform $rects $reflect $quarter $dx $dy]
        }
    }
    dict set memo $cell $shapes
    return $shapes
}

# Rectangle sets

proc ::dahcorr::layout::index {rects size} {
    # Bins of a square grid, each with the rectangles that touch it
    set bins [dict create]
    set i 0
    set low_x Inf
    set low_y Inf
    set high_x -Inf
    set high_y -Inf
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bx1 [expr {int(floor($x1 / double($size)))}]
        set bx2 [expr {int(floor($x2 / double($size)))}]
        set by1 [expr {int(floor($y1 / double($size)))}]
        set by2 [expr {int(floor($y2 / double($size)))}]
        for {set bx $bx1} {$bx <= $bx2} {incr bx} {
            for {set by $by1} {$by <= $by2} {incr by} {
                dict lappend bins "$bx $by" $i
            }
        }
        set low_x [expr {min($low_x, $bx1)}]
        set low_y [expr {min($low_y, $by1)}]
        set high_x [expr {max($high_x, $bx2)}]
        set high_y [expr {max($high_y, $by2)}]
        incr i
    }
    return [dict create size $size bins $bins rects $rects \
        extent [list $low_x $low_y $high_x $high_y]]
}

proc ::dahcorr::layout::touching {index x1 y1 x2 y2} {
    # Indices of the rectangles that touch the closed box, each once
    set size [dict get $index size]
    set bins [dict get $index bins]
    set rects [dict get $index rects]
    set bx1 [expr {int(floor($x1 / double($size)))}]
    set bx2 [expr {int(floor($x2 / double($size)))}]
    set by1 [expr {int(floor($y1 / double($size)))}]
    set by2 [expr {int(floor($y2 / double($size)))}]
    set seen [dict create]
    set found {}
    for {set bx $bx1} {$bx <= $bx2} {incr bx} {
        for {set by $by1} {$by <= $by2} {incr by} {
            if {![dict exists $bins "$bx $by"]} {
                continue
            }
            foreach i [dict get $bins "$bx $by"] {
                if {[dict exists $seen $i]} {
                    continue
                }
                dict set seen $i 1
                lassign [lindex $rects $i] qx1 qy1 qx2 qy2
                if {$qx1 <= $x2 && $qx2 >= $x1 && $qy1 <= $y2 && $qy2 >= $y1} {
                    lappend found $i
                }
            }
        }
    }
    return $found
}

proc ::dahcorr::layout::cut {pieces cutter} {
    # Pieces less one rectangle
    lassign $cutter cx1 cy1 cx2 cy2
    set result {}
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
            lappend result $piece
            continue
        }
        if {$cy1 > $y1} {
            lappend result [list $x1 $y1 $x2 $cy1]
        }
        if {$cy2 < $y2} {
            lappend result [list $x1 $cy2 $x2 $y2]
        }
        set low [expr {max($y1, $cy1)}]
        set high [expr {min($y2, $cy2)}]
        if {$cx1 > $x1} {
            lappend result [list $x1 $low $cx1 $high]
        }
        if {$cx2 < $x2} {
            lappend result [list $cx2 $low $x2 $high]
        }
    }
    return $result
}

proc ::dahcorr::layout::subtract {rects cutters size} {
    if {![llength $cutters] || ![llength $rects]} {
        return $rects
    }
    set index [index $cutters $size]
    set result {}
    foreach rect $rects {
        set pieces [list $rect]
        foreach i [touching $index {*}$rect] {
            set pieces [cut $pieces [lindex $cutters $i]]
            if {![llength $pieces]} {
                break
            }
        }
        lappend result {*}$pieces
    }
    return $result
}

proc ::dahcorr::layout::disjoint {rects size} {
    # The same area in rectangles that do not overlap
    set kept {}
    set bins [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            continue
        }
        set pieces [list $rect]
        set bx1 [expr {int(floor($x1 / double($size)))}]
        set bx2 [expr {int(floor($x2 / double($size)))}]
        set by1 [expr {int(floor($y1 / double($size)))}]
        set by2 [expr {int(floor($y2 / double($size)))}]
        set seen [dict create]
        for {set bx $bx1} {$bx <= $bx2 && [llength $pieces]} {incr bx} {
            for {set by $by1} {$by <= $by2 && [llength $pieces]} {incr by} {
                if {![dict exists $bins "$bx $by"]} {
                    continue
                }
                foreach i [dict get $bins "$bx $by"] {
                    if {![dict exists $seen $i]} {
                        dict set seen $i 1
                        set pieces [cut $pieces [lindex $kept $i]]
                    }
                }
            }
        }
        foreach piece $pieces {
            lassign $piece x1 y1 x2 y2
            set i [llength $kept]
            lappend kept $piece
            for {set bx [expr {int(floor($x1 / double($size)))}]} \
                    {$bx <= int(floor($x2 / double($size)))} {incr bx} {
                for {set by [expr {int(floor($y1 / double($size)))}]} \
                        {$by <= int(floor($y2 / double($size)))} {incr by} {
                    dict lappend bins "$bx $by" $i
                }
            }
        }
    }
    return $kept
}

proc ::dahcorr::layout::intersect {rects others size} {
    if {![llength $others] || ![llength $rects]} {
        return {}
    }
    set index [index $others $size]
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach i [touching $index {*}$rect] {
            lassign [lindex $others $i] ox1 oy1 ox2 oy2
            set ix1 [expr {max($x1, $ox1)}]
            set iy1 [expr {max($y1, $oy1)}]
            set ix2 [expr {min($x2, $ox2)}]
            set iy2 [expr {min($y2, $oy2)}]
            if {$ix2 > $ix1 && $iy2 > $iy1} {
                lappend result [list $ix1 $iy1 $ix2 $iy2]
            }
        }
    }
    return [disjoint $result $size]
}

proc ::dahcorr::layout::area {rects} {
    set sum 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr sum [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $sum
}

# Distances

proc ::dahcorr::layout::distance {x y rect} {
    # Euclidean, zero inside
    lassign $rect x1 y1 x2 y2
    return [expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}]
}

proc ::dahcorr::layout::nearest {index x y} {
    # Distance from a point to the nearest rectangle, Inf for none.
    # Bins are searched in square rings until no nearer one can follow.
    set size [dict get $index size]
    set bins [dict get $index bins]
    set rects [dict get $index rects]
    lassign [dict get $index extent] low_x low_y high_x high_y
    set bx [expr {int(floor($x / double($size)))}]
    set by [expr {int(floor($y / double($size)))}]
    set rings [expr {max($bx - $low_x, $high_x - $bx, $by - $low_y, $high_y - $by, 0)}]
    set best Inf
    for {set ring 0} {$ring <= $rings} {incr ring} {
        if {$best <= ($ring - 1) * $size} {
            break
        }
        for {set i [expr {$bx - $ring}]} {$i <= $bx + $ring} {incr i} {
            set step [expr {abs($i - $bx) == $ring ? 1 : 2 * $ring}]
            for {set j [expr {$by - $ring}]} {$j <= $by + $ring} {incr j $step} {
                if {![dict exists $bins "$i $j"]} {
                    continue
                }
                foreach k [dict get $bins "$i $j"] {
                    set best [expr {min($best, [distance $x $y [lindex $rects $k]])}]
                }
            }
        }
    }
    return $best
}

proc ::dahcorr::layout::farthest {areas ties size tolerance limit} {
    # Greatest distance from any point of the areas to the nearest tie.
    # Branch and bound on cells of each area: a cell's lower bound is the distance
    # at its centre and corners, and its upper bound the least, over nearby ties,
    # of the greatest corner distance, which holds because the distance to one
    # rectangle is convex. The result is at most tolerance below the true value.
    if {![llength $areas]} {
        return 0.0
    }
    if {![llength $ties]} {
        return Inf
    }
    set index [index $ties $size]

    # Areas that look worst go first, so that more cells are pruned
    set order {}
    foreach rect $areas {
        lassign $rect x1 y1 x2 y2
        set half [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set centre [nearest $index [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        lappend order [list [expr {$centre + $half}] $rect]
    }
    set stack {}
    foreach entry [lsort -real -increasing -index 0 $order] {
        lappend stack [lindex $entry 1]
    }

    set best 0.0
    set cells 0
    while {[llength $stack]} {
        if {[incr cells] > $limit} {
            return -code error "the tie search passed $limit cells"
        }
        lassign [lindex $stack end] x1 y1 x2 y2
        set stack [lreplace $stack end end]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set half [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        set centre [nearest $index $cx $cy]

        # Every tie nearest to some point of the cell is this close to its centre
        set radius [expr {$centre + 2.0 * $half}]
        set near {}
        foreach k [touching $index [expr {$cx - $radius}] [expr {$cy - $radius}] \
                [expr {$cx + $radius}] [expr {$cy + $radius}]] {
            set tie [lindex $ties $k]
            if {[distance $cx $cy $tie] <= $radius} {
                lappend near $tie
            }
        }

        set low $centre
        set high Inf
        set corners [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2]
        foreach {x y} $corners {
            set d Inf
            foreach tie $near {
                set d [expr {min($d, [distance $x $y $tie])}]
            }
            set low [expr {max($low, $d)}]
        }
        foreach tie $near {
            set far 0.0
            foreach {x y} $corners {
                set far [expr {max($far, [distance $x $y $tie])}]
            }
            set high [expr {min($high, $far)}]
        }
        set best [expr {max($best, $low)}]
        if {$high <= $best + $tolerance} {
            continue
        }

        # Halve the longer side
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]
        } else {
            lappend stack [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]
        }
    }
    return $best
}

# Wide-line spacing

proc ::dahcorr::layout::intervals_less {intervals low high} {
    # Half-open intervals less [low, high)
    set result {}
    foreach interval $intervals {
        lassign $interval a b
        if {$high <= $a || $low >= $b} {
            lappend result $interval
            continue
        }
        if {$a < $low} {
            lappend result [list $a $low]
        }
        if {$high < $b} {
            lappend result [list $high $b]
        }
    }
    return $result
}

proc ::dahcorr::layout::intervals_merged {intervals} {
    # Sorted, with touching intervals joined
    set result {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval a b
        if {[llength $result] && $a <= [lindex $result end 1]} {
            lset result end 1 [expr {max([lindex $result end 1], $b)}]
        } else {
            lappend result [list $a $b]
        }
    }
    return $result
}

proc ::dahcorr::layout::gaps {rects reach size} {
    # Empty spaces between a right side at a and the next left side at b, at most
    # reach away, as {a b low high} with the space empty over all of [low, high).
    # A notch within one polygon counts like a space between two, as in the kit's deck.
    set index [index $rects $size]
    set found [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set a $x2

        # Parts of the side with metal beyond it are no edge. Facing sides are
        # searched in widening bands, since most spaces are short.
        set free [list [list $y1 $y2]]
        set from $a
        foreach band [list [expr {$reach / 8}] [expr {$reach / 4}] [expr {$reach / 2}] $reach] {
            if {![llength $free]} {
                break
            }
            set beyond {}
            foreach k [touching $index $from $y1 [expr {$a + $band}] $y2] {
                lassign [lindex $rects $k] qx1 qy1 qx2 qy2
                if {$qy2 <= $y1 || $qy1 >= $y2} {
                    continue
                }
                if {$qx1 <= $a && $qx2 > $a} {
                    set free [intervals_less $free $qy1 $qy2]
                } elseif {$qx1 > $from} {
                    lappend beyond [list $qx1 $qy1 $qy2]
                }
            }
            set from [expr {$a + $band}]

            # The nearest left side facing each part
            foreach facing [lsort -integer -index 0 $beyond] {
                if {![llength $free]} {
                    break
                }
                lassign $facing b qy1 qy2
                foreach interval $free {
                    lassign $interval low high
                    set low [expr {max($low, $qy1)}]
                    set high [expr {min($high, $qy2)}]
                    if {$high > $low} {
                        dict lappend found "$a $b" [list $low $high]
                    }
                }
                set free [intervals_less $free $qy1 $qy2]
            }
        }
    }
    set result {}
    dict for {key intervals} $found {
        foreach interval [intervals_merged $intervals] {
            lappend result [list {*}$key {*}$interval]
        }
    }
    return $result
}

proc ::dahcorr::layout::wide_side {index x side width low high} {
    # Parts of [low, high) on the line x where a square wider than width lies in
    # the layer with one side on the line, the layer being left of x for side -1
    # and right of it for side 1. These are the edges of the layer less its
    # narrow parts, as the kit's deck takes them (sized in, then out).
    set rects [dict get $index rects]
    set square [expr {int(floor($width)) + 1}]
    if {$side < 0} {
        set sx1 [expr {$x - $square}]
        set sx2 $x
    } else {
        set sx1 $x
        set sx2 [expr {$x + $square}]
    }
    set wlow [expr {$low - $square}]
    set whigh [expr {$high + $square}]
    set strip {}
    set ys [list $wlow $whigh]
    foreach k [touching $index $sx1 $wlow $sx2 $whigh] {
        lassign [lindex $rects $k] qx1 qy1 qx2 qy2
        if {$qx2 <= $sx1 || $qx1 >= $sx2 || $qy2 <= $wlow || $qy1 >= $whigh} {
            continue
        }
        lappend strip [list $qx1 $qy1 $qx2 $qy2]
        lappend ys [expr {max($qy1, $wlow)}] [expr {min($qy2, $whigh)}]
    }
    set ys [lsort -integer -unique $ys]
    set strip [lsort -integer -index 0 $strip]

    # Rows of the strip that the layer covers from side to side
    set covered {}
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        set reached $sx1
        foreach rect $strip {
            lassign $rect qx1 qy1 qx2 qy2
            if {$qy1 > $y1 || $qy2 < $y2} {
                continue
            }
            if {$qx1 > $reached} {
                break
            }
            set reached [expr {max($reached, $qx2)}]
        }
        if {$reached >= $sx2} {
            lappend covered [list $y1 $y2]
        }
    }
    set result {}
    foreach interval [intervals_merged $covered] {
        lassign $interval y1 y2
        if {$y2 - $y1 >= $square && $y2 > $low && $y1 < $high} {
            lappend result [list [expr {max($y1, $low)}] [expr {min($y2, $high)}]]
        }
    }
    return $result
}

proc ::dahcorr::layout::longest {intervals} {
    set length 0
    foreach interval $intervals {
        set length [expr {max($length, [lindex $interval 1] - [lindex $interval 0])}]
    }
    return $length
}

proc ::dahcorr::layout::wide_spaces {rects reach size rules} {
    # rules: name, width, run and space in database units.
    # Returns for each rule its least margin (Inf for no pair), violations and pairs.
    set result [dict create]
    foreach {name width run space} $rules {
        dict set result $name [list Inf 0 0]
    }
    if {![llength $rects]} {
        return $result
    }

    # Spaces along x, then along y with the axes exchanged
    foreach turn {0 1} {
        if {$turn} {
            set turned {}
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                lappend turned [list $y1 $x1 $y2 $x2]
            }
            set rects $turned
        }
        set index [index $rects $size]
        foreach gap [gaps $rects $reach $size] {
            lassign $gap a b low high
            set space_found [expr {$b - $a}]
            foreach {name width run space} $rules {
                if {$high - $low <= $run} {
                    continue
                }
                set parallel [expr {max( \
                    [longest [wide_side $index $a -1 $width $low $high]], \
                    [longest [wide_side $index $b 1 $width $low $high]])}]
                if {$parallel <= $run} {
                    continue
                }
                lassign [dict get $result $name] margin violations pairs
                set margin [expr {min($margin, $space_found - $space)}]
                if {$space_found < $space} {
                    incr violations
                }
                incr pairs
                dict set result $name [list $margin $violations $pairs]
            }
        }
    }
    return $result
}

# Figures

proc ::dahcorr::layout::require_subcircuit {path cell} {
    if {![file isfile $path]} {
        return -code error "netlist $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
            return
        }
    }
    return -code error "netlist [file tail $path] has no subcircuit $cell"
}

proc ::dahcorr::layout::units {value um} {
    # A length in um to database units, whole where it is whole to rounding
    set x [expr {$value * $um}]
    if {abs($x - round($x)) < 1e-6} {
        return [expr {round($x)}]
    }
    return $x
}

proc ::dahcorr::layout::measure {path top} {
    # Returns figure and value pairs
    variable wide_rules
    variable reach
    variable via4_mim_space
    variable tie_tolerance
    variable nothing
    variable tie_cells

    set library [read_gds $path]
    set shapes [flatten $library $top]
    foreach layer {activ nsd_block psd nwell pwell_block metal1 metal2 metal3 metal4 metal5
            topmetal2 via4 mim inductor} {
        set $layer [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
    }

    # Database units in a um
    set um [expr {1e-6 / [dict get $library meters]}]

    # Bins of about 2 um for the shape sets, 1 um for dense metal and 20 um for
    # sparse ties and plates
    set bin [expr {max(1, int(round(2 * $um)))}]
    set fine [expr {max(1, int(round($um)))}]
    set coarse [expr {10 * $bin}]
    set figures {}

    # LU.b: N+ outside NWell and PWell blocks, and p+ ties in the same substrate,
    # as the kit's deck derives nact_fet and ptap. The deck's 1 nm edge of DigiSub
    # is left out. The deck flags a whole N+ area that has no tie within 20 um;
    # every point of an area is measured here.
    set substrate_cut [concat $nwell $pwell_block]
    set nplus [disjoint [subtract $activ [concat $psd $nsd_block $substrate_cut] $bin] $bin]
    set ties [disjoint [subtract [intersect $activ $psd $bin] $substrate_cut $bin] $bin]
    if {[llength $nplus]} {
        set farthest [farthest $nplus $ties $coarse [units $tie_tolerance $um] $tie_cells]
        if {$farthest == Inf} {
            set farthest [expr {$nothing * $um}]
        }
        lappend figures lub_max_um [expr {$farthest / $um}]
    }
    lappend figures lub_nplus_um2 [expr {[area $nplus] / $um / $um}] \
        lub_tie_um2 [expr {[area $ties] / $um / $um}]

    # Wide-line spacing
    if {[llength $inductor]} {
        return -code error "inductor marker found: the TM2.bR exclusion of inductors is not handled"
    }
    set totals [dict create]
    foreach {name layers width run space} $wide_rules {
        dict set totals $name [list Inf 0 0]
    }
    foreach layer {metal1 metal2 metal3 metal4 metal5 topmetal2} {
        set rules {}
        foreach {name layers width run space} $wide_rules {
            if {$layer in $layers} {
                lappend rules $name [units $width $um] [units $run $um] [units $space $um]
            }
        }
        set distance [units [dict get $reach $layer] $um]
        set size [expr {$layer eq "topmetal2" ? $bin : $fine}]
        set found [wide_spaces [set $layer] $distance $size $rules]
        dict for {name values} $found {
            lassign [dict get $totals $name] margin violations pairs
            lassign $values more_margin more_violations more_pairs
            dict set totals $name [list [expr {min($margin, $more_margin)}] \
                [expr {$violations + $more_violations}] [expr {$pairs + $more_pairs}]]
        }
    }
    dict for {name values} $totals {
        lassign $values margin violations pairs
        lappend figures ${name}_margin_um [expr {$margin == Inf ? $nothing : $margin / $um}] \
            ${name}_violations $violations ${name}_pairs $pairs
    }

    # Via4 to MIM, Euclidean
    set vias [lsort -unique $via4]
    set plates [lsort -unique $mim]
    set least Inf
    set close 0
    if {[llength $plates]} {
        set index [index $plates $coarse]
        foreach via $vias {
            lassign $via x1 y1 x2 y2
            # The plate nearest the via's centre bounds the search; every plate
            # within that reach of the via is measured exactly.
            set gap Inf
            set near [nearest $index [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            set radius [expr {$near + hypot($x2 - $x1, $y2 - $y1)}]
            foreach k [touching $index [expr {$x1 - $radius}] [expr {$y1 - $radius}] \
                    [expr {$x2 + $radius}] [expr {$y2 + $radius}]] {
                lassign [lindex $plates $k] px1 py1 px2 py2
                set gap [expr {min($gap, hypot(max($px1 - $x2, 0, $x1 - $px2), \
                    max($py1 - $y2, 0, $y1 - $py2)))}]
            }
            set least [expr {min($least, $gap)}]
            if {$gap < [units $via4_mim_space $um]} {
                incr close
            }
        }
    }
    lappend figures via4_mim_min_um [expr {$least == Inf ? $nothing : $least / $um}] \
        via4_mim_violations $close via4_count [llength $vias] mim_count [llength $plates]
    return $figures
}
