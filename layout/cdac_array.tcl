# dahcorr CDAC capacitor array, drawn with the kit's Magic cap_cmim generator

# Units (um)
set unit_size   3.3     ;# cap_cmim unit, about 16 fF
set pitch       5.1     ;# the generator's pitch, 0.6 um between Metal5 plates
set tab_pitch   6.6     ;# rows of a pair open for their tabs, Via4 0.81 um from every MIM
                        ;# and Metal4 shield between the two rows of vias
set side        32      ;# active units a side, inside a ring of dummies
set mim_half    1.65
set plate_half  2.25    ;# Metal5 bottom plate, 0.6 um beyond the MIM
set top_half    1.45    ;# TopMetal1 top plate, 0.2 um inside the MIM
set via_inset   1.01    ;# Via4 centre beyond its own MIM edge
set tab_width   0.5
set strap_width 2.0     ;# TopMetal1 row straps over the MIMs only, as wide as a TopVia2 pad
set spine_width 2.0     ;# TopMetal2 top-plate spine

# Bottom-plate tracks (Metal3) under the plates, from west to east in the western
# half of the array and mirrored in the eastern half, so the array is point-symmetric.
# Six tracks at 0.56 um keep 0.36 um between them and 0.75 um inside the plate edge.
# Metal4 on avss covers the tracks in every row gap, so that no track sees the top
# plate's straps there and each bit's coupling to top grows with its units only.
set track_offsets {-1.4 -0.84 -0.28 0.28 0.84 1.4}
set track_width   0.2
set bus_width     0.8
set bus_pitch     1.6
set bus_top       -4.0  ;# first Metal2 bus below the dummy row
set shield_overlap 0.5  ;# Metal4 shield under the plates beyond each gap
set hole_clear    0.21  ;# Metal4 shield to a Via4 stack's pad
set bus_west      -10.0

set out_file build/layout/cdac_array.gds
set ports {top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss}
set buses {bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss}

source layout/draw.tcl

gds readonly true

# Unit cell
device cdac_array_unit cap_cmim [list w $unit_size l $unit_size nx 1 ny 1 doports 0]
load cdac_array
select top cell

# Unit assignment on one centroid
# Bit 9 takes a checkerboard. The other half of a column, sixteen units counted from
# the south, holds eight units of bit 8, four of bit 7, two of bit 6, one of bit 5 and
# one unit of a small bit, in slots that map onto each other when the array is turned
# about its centre, so every bit is made of point-symmetric pairs. Each column pair
# (c, 31 - c) shares one slot map and one small bit; bit 0 and the termination take
# the two centre units. The maps differ in their end slots, which lie in the edge rows,
# so that each bit has its share of units beside the dummies (A is bit 5 in the west
# half and the small bit in the east, B the other way round).
set slot_maps {
    {8 7 6 8 8 A 7 8 8 7 B 8 8 6 7 8}
    {7 8 6 8 8 A 8 7 7 8 B 8 8 6 8 7}
    {6 8 7 8 8 A 7 8 8 7 B 8 8 7 8 6}
    {A 8 7 8 6 8 7 8 8 7 8 6 8 7 8 B}
}
set odd_column_map {1 0 2 0 1 0 3 0 0 3 0 1 0 2 0 1}
set small_bit {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}

proc unit_net {c r} {
    global slot_maps odd_column_map small_bit side
    if {($c + $r) % 2 == 0} {return bot9}
    set odd [expr {$c % 2 ? $c : $side - 1 - $c}]
    set map [lindex $slot_maps [lindex $odd_column_map [expr {($odd - 1) / 2}]]]
    set bit [lindex $map [expr {$r / 2}]]
    set west [expr {$c < $side / 2}]
    if {$bit eq "A"} {set bit [expr {$west ? 5 : "S"}]}
    if {$bit eq "B"} {set bit [expr {$west ? "S" : 5}]}

    # Centre columns: the small unit moves to the centre row, the bit 8 unit to its slot
    if {$c == $side / 2 - 1} {
        if {$r == $side / 2} {set bit S} elseif {$r == 20} {set bit 8}
    }
    if {$c == $side / 2} {
        if {$r == $side / 2 - 1} {set bit S} elseif {$r == 11} {set bit 8}
    }
    if {$bit ne "S"} {return bot$bit}
    if {$c == $side / 2 - 1} {return bot0}
    if {$c == $side / 2} {return avss}
    return bot[lindex $small_bit [expr {min($c, $side - 1 - $c)}]]
}

# Tracks of a column, west to east
# The one-unit tracks lie innermost, furthest from the column gaps
proc column_tracks {c} {
    global side
    set nets {bot9 bot7 bot5 small bot6 bot8}
    if {$c >= $side / 2} {set nets [lreverse $nets]}
    return $nets
}

proc track_x {c net} {
    global track_offsets
    set nets [column_tracks $c]
    set k [lsearch -exact $nets $net]
    if {$k < 0} {set k [lsearch -exact $nets small]}
    return [expr {[column_x $c] + [lindex $track_offsets $k]}]
}

# Grid: active columns and rows 0 to 31, the dummy ring at -1 and 32
proc column_x {c} {
    global pitch
    return [expr {($c + 1) * $pitch}]
}

proc row_y {r} {
    global pitch tab_pitch side
    if {$r < 0} {return 0.0}
    set y $pitch
    for {set t 1} {$t <= min($r, $side - 1)} {incr t} {
        set y [expr {$y + ($t % 2 ? $tab_pitch : $pitch)}]
    }
    if {$r >= $side} {set y [expr {$y + $pitch}]}
    return $y
}

# Shapes of the top and bottom nets, kept for the shielding check
proc net_rect {net layer x0 y0 x1 y1} {
    global shapes
    rect $layer $x0 $y0 $x1 $y1
    lappend shapes($layer) [list $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# Units
for {set c -1} {$c <= $side} {incr c} {
    for {set r -1} {$r <= $side} {incr r} {
        place cdac_array_unit [column_x $c] [row_y $r]
        set x [column_x $c]
        set y [row_y $r]
        lappend shapes(m5) [list plate [expr {$x - $plate_half}] [expr {$y - $plate_half}] \
            [expr {$x + $plate_half}] [expr {$y + $plate_half}]]
    }
}

# Dummy ring: Metal5 and TopMetal1 between neighbouring dummies
proc dummy {c r} {
    global side
    return [expr {$c < 0 || $r < 0 || $c >= $side || $r >= $side}]
}
for {set c -1} {$c <= $side} {incr c} {
    for {set r -1} {$r <= $side} {incr r} {
        if {![dummy $c $r]} continue
        set x [column_x $c]
        set y [row_y $r]
        if {$c < $side && [dummy [expr {$c + 1}] $r]} {
            set x2 [column_x [expr {$c + 1}]]
            hwire m6 [expr {$x + $top_half}] [expr {$x2 - $top_half}] $y 1.64
            rect m5 [expr {$x + $plate_half}] [expr {$y - $plate_half}] \
                [expr {$x2 - $plate_half}] [expr {$y + $plate_half}]
        }
        if {$r < $side && [dummy $c [expr {$r + 1}]]} {
            set y2 [row_y [expr {$r + 1}]]
            vwire m6 $x [expr {$y + $top_half}] [expr {$y2 - $top_half}] 1.64
            rect m5 [expr {$x - $plate_half}] [expr {$y + $plate_half}] \
                [expr {$x + $plate_half}] [expr {$y2 - $plate_half}]
        }
    }
}

# Buses below the array, bit 9 nearest
proc bus_y {net} {
    global buses bus_top bus_pitch
    set k [lsearch -exact $buses $net]
    if {$k < 0} {error "no bus for $net"}
    return [expr {$bus_top - $k * $bus_pitch}]
}

proc clear {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    erase $layer
}

# Dummy ring to avss at its south-west corner: TopVia1 beside the plate, Via4 onto a
# Metal4 rail west of the array, which joins the gap shields and the avss bus
set x [column_x -1]
set y [row_y -1]
hwire m6 [expr {$x - $top_half}] [expr {$x - $plate_half - 4.0}] $y 1.64
hwire m5 [expr {$x - $plate_half}] [expr {$x - $plate_half - 6.5}] $y 1.64
via via5 [expr {$x - $plate_half - 3.0}] $y
set ring_x [expr {$x - $plate_half - 6.0}]
via via4 $ring_x $y
set east [column_x $side]
vwire m4 $ring_x [expr {[bus_y avss] - 0.3}] [expr {[row_y [expr {$side - 1}]] + $plate_half + $shield_overlap}] 0.8
via_stack $ring_x [bus_y avss] 2 4
lappend bus_extent(avss) $ring_x

# Metal4 shield: a mesh over the row and column gaps, and a plane over the tracks'
# run below the array to the buses
set shield_top [expr {[row_y $side] - $plate_half + $shield_overlap}]
for {set r -1} {$r < $side} {incr r} {
    rect m4 $ring_x [expr {[row_y $r] + $plate_half - $shield_overlap}] $east \
        [expr {[row_y [expr {$r + 1}]] - $plate_half + $shield_overlap}]
}
for {set c -1} {$c < $side} {incr c} {
    set gap [expr {([column_x $c] + [column_x [expr {$c + 1}]]) / 2.0}]
    set half [expr {$pitch / 2.0 - $plate_half + $shield_overlap}]
    rect m4 [expr {$gap - $half}] [row_y -1] [expr {$gap + $half}] $shield_top
}
rect m4 $ring_x [expr {[bus_y avss] - $bus_pitch / 2.0}] $east \
    [expr {[row_y -1] - $plate_half + $shield_overlap}]

# Bottom plates: a Metal5 tab into the row gap of the pair, Via4 and Via3 through a hole
# in the shield onto the column's track
set tab_reach [expr {$mim_half + $via_inset}]
set hole [expr {0.2 + $hole_clear}]
for {set c 0} {$c < $side} {incr c} {
    array unset track_top
    for {set r 0} {$r < $side} {incr r} {
        set net [unit_net $c $r]
        set direction [expr {$r % 2 ? -1 : 1}]
        set tx [track_x $c $net]
        set y [row_y $r]
        set vy [expr {$y + $direction * $tab_reach}]
        set edge [expr {$y + $direction * $plate_half}]
        net_rect $net m5 [expr {$tx - $tab_width / 2.0}] $edge \
            [expr {$tx + $tab_width / 2.0}] [expr {$vy + $direction * 0.15}]
        clear m4 [expr {$tx - $hole}] [expr {$vy - $hole}] [expr {$tx + $hole}] [expr {$vy + $hole}]
        via_stack $tx $vy 3 5
        if {![info exists track_top($net)] || $vy > [lindex $track_top($net) 1]} {
            set track_top($net) [list $tx $vy]
        }
    }
    foreach net [array names track_top] {
        lassign $track_top($net) tx vy
        set by [bus_y $net]
        net_rect $net m3 [expr {$tx - $track_width / 2.0}] [expr {$by - 0.3}] \
            [expr {$tx + $track_width / 2.0}] [expr {$vy + 0.15}]
        via via2 $tx $by
        lappend bus_extent($net) $tx
    }
}

# Metal2 buses from the west edge, each pinned there
foreach net $buses {
    set xs [lsort -real $bus_extent($net)]
    set by [bus_y $net]
    net_rect $net m2 $bus_west [expr {$by - $bus_width / 2.0}] [expr {[lindex $xs end] + 0.4}] \
        [expr {$by + $bus_width / 2.0}]
    pin $net m2 [expr {$bus_west + 0.5}] $by
}

# Top plate: TopMetal1 straps along the rows over the MIMs, a TopMetal2 spine over the
# centre column gap with a TopVia2 on each strap, out to the north beyond the ring.
# The spine crosses the row gaps over TopMetal1-free space; the straps never do.
set spine_x [expr {([column_x [expr {$side / 2 - 1}]] + [column_x [expr {$side / 2}]]) / 2.0}]
for {set r 0} {$r < $side} {incr r} {
    set y [row_y $r]
    net_rect top m6 [column_x 0] [expr {$y - $strap_width / 2.0}] [column_x [expr {$side - 1}]] \
        [expr {$y + $strap_width / 2.0}]
    via via6 $spine_x $y
}
set north [expr {[row_y $side] + $plate_half + 4.0}]
net_rect top m7 [expr {$spine_x - $spine_width / 2.0}] [expr {[row_y 0] - 1.0}] \
    [expr {$spine_x + $spine_width / 2.0}] $north
pin top m7 $spine_x [expr {$north - 1.0}]

# No bottom-net metal under a top-net TopMetal1 strap unless Metal5 lies between
proc overlap {a b} {
    lassign $a - ax0 ay0 ax1 ay1
    lassign $b - bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x1 <= $x0 || $y1 <= $y0} {return {}}
    return [list - $x0 $y0 $x1 $y1]
}

# Area of a box that no Metal5 shape covers, on the grid of their edges
proc uncovered_area {box shields} {
    lassign $box - x0 y0 x1 y1
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach s $shields {
        lassign $s - sx0 sy0 sx1 sy1
        foreach v [list $sx0 $sx1] {if {$v > $x0 && $v < $x1} {lappend xs $v}}
        foreach v [list $sy0 $sy1] {if {$v > $y0 && $v < $y1} {lappend ys $v}}
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set covered 0
            foreach s $shields {
                lassign $s - sx0 sy0 sx1 sy1
                if {$cx > $sx0 && $cx < $sx1 && $cy > $sy0 && $cy < $sy1} {set covered 1; break}
            }
            if {!$covered} {
                set area [expr {$area + ([lindex $xs $i+1] - [lindex $xs $i]) \
                    * ([lindex $ys $j+1] - [lindex $ys $j])}]
            }
        }
    }
    return $area
}

# Metal5 shapes in buckets of 10 um
proc buckets {box} {
    lassign $box - x0 y0 x1 y1
    set keys {}
    for {set i [expr {int(floor($x0 / 10.0))}]} {$i <= int(floor($x1 / 10.0))} {incr i} {
        for {set j [expr {int(floor($y0 / 10.0))}]} {$j <= int(floor($y1 / 10.0))} {incr j} {
            lappend keys $i,$j
        }
    }
    return $keys
}
foreach s $shapes(m5) {
    foreach key [buckets $s] {lappend shield_bucket($key) $s}
}

set exposed 0.0
set crossings 0
foreach strap $shapes(m6) {
    if {[lindex $strap 0] ne "top"} continue
    foreach layer {m2 m3} {
        foreach shape $shapes($layer) {
            if {![string match bot* [lindex $shape 0]]} continue
            set box [overlap $strap $shape]
            if {$box eq ""} continue
            incr crossings
            set shields {}
            foreach key [buckets $box] {
                if {![info exists shield_bucket($key)]} continue
                foreach s $shield_bucket($key) {
                    if {[overlap $box $s] ne ""} {lappend shields $s}
                }
            }
            set exposed [expr {$exposed + [uncovered_area $box $shields]}]
        }
    }
}
puts "cdac_array: $crossings bottom-net crossings under the top straps, [format %.4f $exposed] um2 without Metal5 between"
if {$exposed > 0} {
    error "bottom-net metal lies under a top strap with no Metal5 between: $exposed um2"
}

# Output
select top cell
puts "cdac_array: [box values] um"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
