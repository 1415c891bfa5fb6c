# dahcorr Gilbert core layout, drawn with the kit's Magic generators

# Capacitor array (um)
set unit_size       14.15   ;# cap_cmim unit, about 300 fF
set pitch_x         15.95   ;# the generator's pitch, 2.2 um between TopMetal1 plates
set pitch_y         17.00   ;# room for a Metal5 tab and its Via4 between rows
set plate_half      7.675   ;# Metal5 bottom plate, 0.6 um beyond the MIM
set top_half        6.875   ;# TopMetal1 top plate
set tab_size        1.05    ;# keeps the Via4 0.81 um from every MIM (MIM.i)
set strap_width     1.64    ;# TopMetal1 straps and gate buses at the minimum width
set drop_width      2.0     ;# TopMetal1 tabs and TopMetal2 drops carrying a TopVia2
set track_width     0.8     ;# Metal4 plate tracks under the columns
set plate_bus_width 0.8
set plate_bus_pitch 2.0
set first_row       28.0    ;# centre of the first unit row beside the channel
set drop_tab        2.125   ;# TopMetal1 tab of the first unit into the channel
set drop_offset     2.5

# Devices (um)
set device_gap      1.0     ;# between neighbouring devices in a row
set ring_clear      0.6     ;# device edge to tap ring contact centre
set device_half     3.275   ;# half height of a w = 6 um device
set gate_contact    3.125   ;# gate contact centre below the device centre
set stub_width      0.21
set channel_track   0.4
set channel_pitch   0.9
set channel_margin  0.8
set riser_width     0.6
set riser_pitch     1.5
set gate_riser_pitch 3.0

set out_file build/layout/gilbert_core.gds
set ports {gxp gxn gyp gyn pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vgc
    vcas pcas tail out bal avdd avss}

# Drawing helpers
source layout/draw.tcl

gds readonly true

# Device cells
set mos_common {w 6 guard 0 topc 0 botc 1 conn_gates 1 viagate 0 doports 0}
device gilbert_core_xpair sg13_lv_nmos [dict merge $mos_common {l 4 nf 4}]
device gilbert_core_ypair sg13_lv_nmos [dict merge $mos_common {l 2 nf 1}]
device gilbert_core_cascode sg13_lv_nmos [dict merge $mos_common {l 1 nf 2}]
device gilbert_core_mirror sg13_lv_pmos [dict merge $mos_common {l 5 nf 1}]
device gilbert_core_unit cap_cmim [list w $unit_size l $unit_size nx 1 ny 1 doports 0]

# Width, gate length and fingers of each cell
set cells {
    xpair   {cell gilbert_core_xpair   width 17.82 l 4 nf 4}
    ypair   {cell gilbert_core_ypair   width 2.68 l 2 nf 1}
    dummy   {cell gilbert_core_ypair   width 2.68 l 2 nf 1}
    cascode {cell gilbert_core_cascode width 3.06 l 1 nf 2}
    mirror  {cell gilbert_core_mirror  width 5.68 l 5 nf 1}
}

load gilbert_core
select top cell

# Unit assignment: columns from west to east, each list from the centre channel
# outwards. A column holds one gate: X or Y with the polarity of its north half,
# the south half taking the other, or K for the cascode bias. Plates: a C1a,
# b C1b, v vgc, s psh, g avss, k pcas, and D is a dummy. Each gate owns four
# columns, two in each half, so the four gates share one centroid, and each X
# gate has as many gyp neighbours as gyn.
set array_columns {
    {K - {g g g k D} {g g g g D}}
    {Y n {v s b D D}}
    {X p {v v b v D}}
    {Y p {v s a v D}}
    {X n {v v a v D}}
    {X n {v v b v D}}
    {Y n {v s b v D}}
    {X p {v v b v v}}
    {Y p {v v b D D}}
}
set track_offset {a -5.5 b -3.5 v 3.5 s 5.5 g 3.5 k -5.5}
set plate_net {
    gxp,a pxpa gxp,b pxpb gxp,v vgc gxn,a pxna gxn,b pxnb gxn,v vgc
    gyp,a pypa gyp,b pypb gyp,v vgc gyp,s psh gyn,a pyna gyn,b pynb gyn,v vgc gyn,s psh
    vcas,g avss vcas,k pcas
}

set columns [expr {[llength $array_columns] + 2}]
set gate_rows [llength [lindex $array_columns 0 2]]
set outer_row [expr {$gate_rows + 1}]
set array_west [expr {-$plate_half}]
set array_east [expr {($columns - 1) * $pitch_x + $plate_half}]
set array_top [expr {$first_row + $gate_rows * $pitch_y + $plate_half}]

# Plate buses beyond the north and south edges, from the array outwards. Gate
# buses in the centre channel, by height: each X gate between the cascode bias
# and a Y gate kept further off, whose coupling the column order cannot balance.
set plate_buses {pxpa pxna pxpb pxnb pypa pyna pypb pynb vgc psh pcas avss}
set gate_bus_y {gyp 15.0 gxp 6.0 vcas 0.0 gxn -6.0 gyn -15.0}
set gate_buses [dict keys $gate_bus_y]

# Fill the grid: unit(column,row) is a gate net and plate letter, or D
for {set c 0} {$c < $columns} {incr c} {
    for {set r -$outer_row} {$r <= $outer_row} {incr r} {
        set unit($c,$r) D
    }
}
for {set c 1} {$c < $columns - 1} {incr c} {
    lassign [lindex $array_columns [expr {$c - 1}]] kind polarity north south
    if {$south eq ""} {set south $north}
    switch $kind {
        K {set column_gate(1) vcas; set column_gate(-1) vcas}
        X {set column_gate(1) gx$polarity; set column_gate(-1) gx[expr {$polarity eq "p" ? "n" : "p"}]}
        Y {set column_gate(1) gy$polarity; set column_gate(-1) gy[expr {$polarity eq "p" ? "n" : "p"}]}
    }
    foreach side {1 -1} plates [list $north $south] {
        for {set k 1} {$k <= $gate_rows} {incr k} {
            set letter [lindex $plates [expr {$k - 1}]]
            if {$letter ne "D"} {
                set unit($c,[expr {$side * $k}]) [list $column_gate($side) $letter]
            }
        }
    }
}

proc column_x {c} {
    global pitch_x
    return [expr {$c * $pitch_x}]
}
# Rows count from 1 on either side of the channel, negative to the south
proc row_y {r} {
    global pitch_y first_row
    set side [expr {$r < 0 ? -1 : 1}]
    return [expr {$side * ($first_row + (abs($r) - 1) * $pitch_y)}]
}

# Units
for {set c 0} {$c < $columns} {incr c} {
    for {set r -$outer_row} {$r <= $outer_row} {incr r} {
        if {$r == 0} continue
        place gilbert_core_unit [column_x $c] [row_y $r]
    }
}

# Dummy ring: TopMetal1 straps and Metal5 between neighbouring dummies
for {set c 0} {$c < $columns} {incr c} {
    for {set r -$outer_row} {$r <= $outer_row} {incr r} {
        if {$r == 0 || $unit($c,$r) ne "D"} continue
        set x [column_x $c]
        set y [row_y $r]
        if {$c + 1 < $columns && $unit([expr {$c + 1}],$r) eq "D"} {
            hwire m6 [expr {$x + $top_half}] [expr {$x + $pitch_x - $top_half}] $y $strap_width
            rect m5 [expr {$x + $plate_half}] [expr {$y - $plate_half}] \
                [expr {$x + $pitch_x - $plate_half}] [expr {$y + $plate_half}]
        }
        if {$r != -1 && $r < $outer_row && $unit($c,[expr {$r + 1}]) eq "D"} {
            vwire m6 $x [expr {$y + $top_half}] [expr {$y + $pitch_y - $top_half}] $strap_width
            rect m5 [expr {$x - $plate_half}] [expr {$y + $plate_half}] \
                [expr {$x + $plate_half}] [expr {$y + $pitch_y - $plate_half}]
        }
    }
}

# Dummy ring to avss at both west corners
foreach side {1 -1} {
    set y [row_y [expr {$side * $outer_row}]]
    set x [column_x 0]
    hwire m6 [expr {$x - $top_half}] [expr {$x - $plate_half - 4.0}] $y $strap_width
    hwire m5 [expr {$x - $plate_half}] [expr {$x - $plate_half - 6.5}] $y $strap_width
    via via5 [expr {$x - $plate_half - 3.0}] $y
    set corner_x($side) [expr {$x - $plate_half - 6.0}]
    via via4 $corner_x($side) $y
}

# Bus positions beyond the north and south edges
proc plate_bus_y {side net} {
    global plate_buses array_top plate_bus_pitch
    set j [lsearch -exact $plate_buses $net]
    if {$j < 0} {error "no plate bus for $net"}
    return [expr {$side * ($array_top + 2.0 + $j * $plate_bus_pitch)}]
}

proc gate_bus_y {net} {
    global gate_bus_y
    return [dict get $gate_bus_y $net]
}

# Gate units: Metal5 tab and Via4 on the outer side, Metal4 track to the plate bus
set tab_centre [expr {$plate_half + $tab_size / 2.0}]
for {set c 1} {$c < $columns - 1} {incr c} {
    set x [column_x $c]
    foreach side {1 -1} {
        array unset track_start
        for {set k 1} {$k <= $gate_rows} {incr k} {
            set r [expr {$side * $k}]
            if {$unit($c,$r) eq "D"} continue
            lassign $unit($c,$r) gate letter
            set net [dict get $plate_net $gate,$letter]
            set tx [expr {$x + [dict get $track_offset $letter]}]
            set ty [expr {[row_y $r] + $side * $tab_centre}]
            centred m5 $tx $ty $tab_size $tab_size
            via via4 $tx $ty
            if {![info exists track_start($net)]} {
                set track_start($net) [list $tx $ty]
            }
        }

        # Metal4 tracks, one for each plate net of the column
        foreach net [array names track_start] {
            lassign $track_start($net) tx ty
            set by [plate_bus_y $side $net]
            vwire m4 $tx $ty $by $track_width
            via via3 $tx $by
            lappend bus_extent($side,$net) $tx
        }

        # TopMetal1 straps between the gate units
        for {set k 1} {$k < $gate_rows} {incr k} {
            set r [expr {$side * $k}]
            set r2 [expr {$side * ($k + 1)}]
            if {$unit($c,$r) eq "D" || $unit($c,$r2) eq "D"} continue
            set y0 [expr {[row_y $r] + $side * $top_half}]
            set y1 [expr {[row_y $r2] - $side * $top_half}]
            vwire m6 $x $y0 $y1 $strap_width
        }

        # Tab off the first unit into the channel, TopMetal2 down to the gate bus.
        # North and south drops of a column are offset, as their buses interleave.
        set drop_x [expr {$x - $side * $drop_offset}]
        set edge [expr {[row_y $side] - $side * $top_half}]
        vwire m6 $drop_x $edge [expr {$edge - $side * $drop_tab}] $drop_width
        set vy [expr {$edge - $side * $drop_tab / 2.0}]
        via via6 $drop_x $vy
        set gy [gate_bus_y $gate]
        vwire m7 $drop_x $vy $gy $drop_width
        via via6 $drop_x $gy
        lappend gate_extent($gate) $drop_x
    }
}

# Dummy corners join the avss buses
foreach side {1 -1} {
    set by [plate_bus_y $side avss]
    vwire m4 $corner_x($side) [row_y [expr {$side * $outer_row}]] $by $track_width
    via via3 $corner_x($side) $by
}

# West joins of the plate nets on both sides, outside the dummy corners
set join_x [expr {$corner_x(1) - 2.0}]
foreach net $plate_buses {
    if {![info exists bus_extent(1,$net)] || ![info exists bus_extent(-1,$net)]} continue
    vwire m4 $join_x [plate_bus_y -1 $net] [plate_bus_y 1 $net] $track_width
    via via3 $join_x [plate_bus_y 1 $net]
    via via3 $join_x [plate_bus_y -1 $net]
    set join_x [expr {$join_x - 1.5}]
}
set bus_west [expr {$join_x - 0.5}]

# MOS rows, bottom to top. A row lists its devices as cell drain source gate;
# a channel lists its Metal3 tracks from the bottom. Flipped rows face their
# gates upwards.
set bands {
    {channel {gyp avss gyn}}
    {row 0 {{dummy avss avss avss} {ypair sy1 tail gyp} {ypair sy2 tail gyn}
            {ypair sy2 tail gyn} {ypair sy1 tail gyp} {dummy avss avss avss}}}
    {channel {tail avss sy1 sy2 dxb dxo}}
    {row 1 {{dummy avss avss avss} {xpair dxo sy2 gxp} {xpair dxb sy2 gxn}
            {xpair dxo sy1 gxn} {xpair dxb sy1 gxp} {dummy avss avss avss}}}
    {channel {gxn avss gxp}}
    {row 0 {{dummy avss avss avss} {xpair dxb sy1 gxp} {xpair dxo sy1 gxn}
            {xpair dxb sy2 gxn} {xpair dxo sy2 gxp} {dummy avss avss avss}}}
    {channel {dxb dxo sy1 sy2 avss vcas}}
    {row 0 {{cascode bal dxb vcas} {cascode out dxo vcas} {cascode out dxo vcas}
            {cascode bal dxb vcas}}}
    {channel {out dxb dxo bal}}
    {row 0 {{mirror bal avdd bal} {mirror out avdd bal} {mirror out avdd bal}
            {mirror bal avdd bal} {mirror bal avdd bal} {mirror out avdd bal}
            {mirror out avdd bal} {mirror bal avdd bal}}}
    {channel {bal out avdd}}
}
set gate_channel 4

# Risers from the devices westwards, gxp and gxn sharing one. The gate risers
# stand apart to cut their coupling.
set riser_order {avss avdd bal out dxb dxo sy1 sy2 tail gyn {gxp gxn} vcas gyp}

proc row_width {devices} {
    global cells device_gap
    set width [expr {-$device_gap}]
    foreach d $devices {
        set width [expr {$width + [dict get $cells [lindex $d 0] width] + $device_gap}]
    }
    return $width
}

# Band heights and centres, the X gate channel on the array's centre line
set y 0.0
set i 0
foreach band $bands {
    if {[lindex $band 0] eq "channel"} {
        set height [expr {2 * $channel_margin + [llength [lindex $band 1]] * $channel_pitch \
            - ($channel_pitch - $channel_track)}]
    } else {
        set height [expr {2 * ($device_half + $ring_clear + 0.15)}]
    }
    set band_centre($i) [expr {$y + $height / 2.0}]
    set band_bottom($i) $y
    set y [expr {$y + $height}]
    incr i
}
set shift [expr {-$band_centre($gate_channel)}]
set widest 0.0
foreach band $bands {
    if {[lindex $band 0] eq "row"} {
        set widest [expr {max($widest, [row_width [lindex $band 2]])}]
    }
}
set span 0.0
foreach nets $riser_order {
    set step [expr {[string match g* [lindex $nets 0]] || $nets eq "vcas" ? $gate_riser_pitch : $riser_pitch}]
    if {$nets ne [lindex $riser_order 0]} {
        set span [expr {$span + $step}]
    }
    set riser_offset($nets) $span
}
set block_west [expr {$array_east + 5.0 + $span + 3.0}]
set block_axis [expr {$block_west + $widest / 2.0}]
foreach nets $riser_order {
    foreach net $nets {
        set riser_x($net) [expr {$block_west - 3.0 - $riser_offset($nets)}]
    }
}

proc track_y {i net} {
    global bands band_bottom shift channel_margin channel_track channel_pitch
    set n [lsearch -exact [lindex $bands $i 1] $net]
    if {$n < 0} {error "no track for $net in channel $i"}
    return [expr {$band_bottom($i) + $shift + $channel_margin + $channel_track / 2.0 + $n * $channel_pitch}]
}

# Stubs: Metal2 from a terminal to its track, checked for clashes afterwards
set stubs {}
proc stub {net x y channel} {
    global stubs stub_width track_x_max
    set ty [track_y $channel $net]
    vwire m2 $x $y $ty $stub_width
    via via2 $x $ty
    lappend stubs [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    set key $channel,$net
    if {![info exists track_x_max($key)] || $x > $track_x_max($key)} {
        set track_x_max($key) $x
    }
}

# Tap rings as the generator draws them
set ring_params [dict merge $sg13g2::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
set nwell_ring_params [dict merge $sg13g2::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}]

# Device rows
for {set i 0} {$i < [llength $bands]} {incr i} {
    set band [lindex $bands $i]
    if {[lindex $band 0] ne "row"} continue
    lassign $band - flip devices
    set yc [expr {$band_centre($i) + $shift}]
    set up [expr {$flip ? -1 : 1}]
    set above [expr {$i + $up}]
    set below [expr {$i - $up}]
    set x [expr {$block_axis - [row_width $devices] / 2.0}]
    set west $x
    foreach d $devices {
        lassign $d name drain source gate
        set spec [dict get $cells $name]
        set w [dict get $spec width]
        set l [dict get $spec l]
        set nf [dict get $spec nf]
        set xc [expr {$x + $w / 2.0}]
        place [dict get $spec cell] $xc $yc $flip

        # Drains and sources alternate from the west, drain first
        for {set j 0} {$j <= $nf} {incr j} {
            set cx [expr {$xc + ($j - $nf / 2.0) * ($l + 0.38)}]
            stub [expr {$j % 2 ? $source : $drain}] $cx $yc $above
        }

        # Gate through the first finger's contact
        set gx [expr {$xc + (0.5 - $nf / 2.0) * ($l + 0.38)}]
        set gy [expr {$yc - $up * $gate_contact}]
        via via1 $gx $gy
        stub $gate $gx $gy $below

        set x [expr {$x + $w + $device_gap}]
    }
    set east [expr {$x - $device_gap}]

    # Tap ring round the row
    set gw [expr {$east - $west + 2 * $ring_clear}]
    set gh [expr {2 * ($device_half + $ring_clear)}]
    set xm [snap [expr {($west + $east) / 2.0}]]
    box values ${xm}um [snap $yc]um ${xm}um [snap $yc]um
    if {[lindex $devices 0 0] eq "mirror"} {
        # NWell tap ring, joined to avdd from its top side at every device
        sg13g2::guard_ring $gw $gh $nwell_ring_params
        set margin [expr {$ring_clear + 0.15 + 0.5}]
        rect nwell [expr {$west - $margin}] [expr {$yc - $device_half - $margin}] \
            [expr {$east + $margin}] [expr {$yc + $device_half + $margin}]
        set ty [expr {$yc + $device_half + $ring_clear}]
        set x $west
        foreach d $devices {
            set xc [expr {$x + [dict get $cells [lindex $d 0] width] / 2.0}]
            via via1 $xc $ty
            stub avdd $xc $ty $above
            set x [expr {$x + [dict get $cells [lindex $d 0] width] + $device_gap}]
        }
    } else {
        # Substrate tap ring, joined to the avss riser on the west
        sg13g2::guard_ring $gw $gh $ring_params
        hwire m1 $riser_x(avss) [expr {$west - $ring_clear}] $yc 0.4
        via_stack $riser_x(avss) $yc 1 4
        lappend riser_extent(avss) $yc
    }
}

# Stubs of different nets must not overlap
set count [llength $stubs]
for {set a 0} {$a < $count} {incr a} {
    lassign [lindex $stubs $a] net1 x1 lo1 hi1
    for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
        lassign [lindex $stubs $b] net2 x2 lo2 hi2
        if {$net1 eq $net2} continue
        if {abs($x1 - $x2) < 0.5 && $lo1 < $hi2 + 0.3 && $lo2 < $hi1 + 0.3} {
            error "stubs of $net1 and $net2 clash at x = $x1"
        }
    }
}

# Channel tracks west to their risers
foreach key [array names track_x_max] {
    lassign [split $key ,] channel net
    set ty [track_y $channel $net]
    hwire m3 [expr {$riser_x($net) - 0.3}] [expr {$track_x_max($key) + 0.3}] $ty $channel_track
    via via3 $riser_x($net) $ty
    lappend riser_extent($net) $ty
}

# Gate risers reach the TopMetal1 gate buses over Metal5
foreach net $gate_buses {
    set gy [gate_bus_y $net]
    lappend riser_extent($net) $gy
    via via4 $riser_x($net) $gy
    via via5 $riser_x($net) $gy
    lappend gate_extent($net) [expr {$riser_x($net) + 0.82}]
}

# avss riser meets the plate buses on both sides
foreach side {1 -1} {
    set by [plate_bus_y $side avss]
    lappend riser_extent(avss) $by
    via via3 $riser_x(avss) $by
    lappend bus_extent($side,avss) $riser_x(avss)
}

# Metal4 risers
foreach nets $riser_order {
    foreach net $nets {
        set ys [lsort -real $riser_extent($net)]
        vwire m4 $riser_x($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] $riser_width
    }
}

# TopMetal1 gate buses, each pair starting together in the west
foreach {net partner} {gxp gxn gxn gxp gyp gyn gyn gyp vcas vcas} {
    set west [lindex [lsort -real [concat $gate_extent($net) $gate_extent($partner)]] 0]
    set east [lindex [lsort -real $gate_extent($net)] end]
    hwire m6 [expr {$west - 1.0}] $east [gate_bus_y $net] $strap_width
}

# Metal3 plate buses from the west edge
foreach key [array names bus_extent] {
    lassign [split $key ,] side net
    set xs [lsort -real $bus_extent($key)]
    hwire m3 $bus_west [expr {[lindex $xs end] + 0.5}] [plate_bus_y $side $net] $plate_bus_width
}

# Ports
foreach net {pxpa pxpb pxna pxnb pypa pypb pyna pynb psh vgc pcas} {
    set side [expr {[info exists bus_extent(1,$net)] ? 1 : -1}]
    pin $net m3 [expr {$bus_west + 0.5}] [plate_bus_y $side $net]
}
foreach net $gate_buses {
    pin $net m6 [expr {[lindex [lsort -real $gate_extent($net)] end] - 0.5}] [gate_bus_y $net]
}
foreach net {tail out bal avdd avss} {
    set ys [lsort -real $riser_extent($net)]
    pin $net m4 $riser_x($net) [expr {[lindex $ys 0] - 0.2}]
}

# Output
select top cell
puts "gilbert_core: [box values] um"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
