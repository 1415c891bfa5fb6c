# Layout rules on small GDS files written here

source [file join $root tcl layout_rules.tcl]

# GDS writer

# Layer and datatype, typed from the kit's KLayout deck (layers_def.drc)
set kit_layers {
    activ {1 0} gatpoly {5 0} nsd_block {7 21} psd {14 0} nwell {31 0} pwell_block {46 21}
    metal1 {8 0} metal2 {10 0} metal3 {30 0} metal4 {50 0} metal5 {67 0} topmetal2 {134 0}
    via4 {66 0} mim {36 0} inductor {27 0}
}

proc gds_record {type kind {data ""}} {
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $kind]$data
}

proc gds_string {type text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return [gds_record $type 6 $text]
}

proc gds_real8 {value} {
    # Positive values only
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2 ** 56)}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

# Database unit in nm
set dbu_nm 1

proc nm {values} {
    # um to database units
    global dbu_nm
    set result {}
    foreach value $values {
        lappend result [expr {round($value * 1000 / $dbu_nm)}]
    }
    return $result
}

proc gds_layer {name} {
    global kit_layers
    lassign [dict get $kit_layers $name] layer datatype
    return [gds_record 0x0d 2 [binary format S $layer]][gds_record 0x0e 2 [binary format S $datatype]]
}

proc gds_placement {angle reflect} {
    if {!$reflect && $angle == 0} {
        return ""
    }
    set text [gds_record 0x1a 1 [binary format Su [expr {$reflect ? 0x8000 : 0}]]]
    if {$angle != 0} {
        append text [gds_record 0x1c 5 [gds_real8 $angle]]
    }
    return $text
}

proc gds_element {element} {
    # Sizes in um
    set rest [lassign $element kind]
    switch -- $kind {
        box {
            lassign $rest layer x1 y1 x2 y2
            return [gds_element [list polygon $layer [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]]
        }
        polygon {
            lassign $rest layer points
            lappend points {*}[lrange $points 0 1]
            return [gds_record 0x08 0][gds_layer $layer][gds_record 0x10 3 \
                [binary format I* [nm $points]]][gds_record 0x11 0]
        }
        path {
            lassign $rest layer width type points
            return [gds_record 0x09 0][gds_layer $layer][gds_record 0x21 2 \
                [binary format S $type]][gds_record 0x0f 3 [binary format I [nm $width]]][gds_record \
                0x10 3 [binary format I* [nm $points]]][gds_record 0x11 0]
        }
        sref {
            lassign $rest cell x y angle reflect
            return [gds_record 0x0a 0][gds_string 0x12 $cell][gds_placement \
                [expr {$angle eq "" ? 0 : $angle}] [expr {$reflect eq "" ? 0 : $reflect}]][gds_record \
                0x10 3 [binary format I* [nm [list $x $y]]]][gds_record 0x11 0]
        }
        aref {
            # Columns and rows, origin, column pitch and row pitch as vectors
            lassign $rest cell columns rows x y cx cy rx ry angle reflect
            set points [list $x $y [expr {$x + $columns * $cx}] [expr {$y + $columns * $cy}] \
                [expr {$x + $rows * $rx}] [expr {$y + $rows * $ry}]]
            return [gds_record 0x0b 0][gds_string 0x12 $cell][gds_placement \
                [expr {$angle eq "" ? 0 : $angle}] [expr {$reflect eq "" ? 0 : $reflect}]][gds_record \
                0x13 2 [binary format SS $columns $rows]][gds_record 0x10 3 \
                [binary format I* [nm $points]]][gds_record 0x11 0]
        }
        text {
            lassign $rest layer x y string
            return [gds_record 0x0c 0][gds_layer $layer][gds_record 0x10 3 \
                [binary format I* [nm [list $x $y]]]][gds_string 0x19 $string][gds_record 0x11 0]
        }
    }
    error "unknown element $kind"
}

proc gds_bytes {cells} {
    # cells: name and element list pairs
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set text [gds_record 0x00 2 [binary format S 600]][gds_record 0x01 2 $date]
    global dbu_nm
    append text [gds_string 0x02 testlib] \
        [gds_record 0x03 5 [gds_real8 [expr {1e-3 * $dbu_nm}]][gds_real8 [expr {1e-9 * $dbu_nm}]]]
    foreach {name elements} $cells {
        append text [gds_record 0x05 2 $date] [gds_string 0x06 $name]
        foreach element $elements {
            append text [gds_element $element]
        }
        append text [gds_record 0x07 0]
    }
    append text [gds_record 0x04 0]
    return $text
}

proc gds_file {cells} {
    set path [file join [scratch] test.gds]
    set channel [open $path wb]
    puts -nonewline $channel [gds_bytes $cells]
    close $channel
    return $path
}

# Running the measurement

proc figures {cells {top top}} {
    return [dahcorr::layout::measure [gds_file $cells] $top]
}

proc expect_figure {figures name value {tolerance 0}} {
    if {![dict exists $figures $name]} {
        fail "no figure $name in {$figures}"
    }
    if {[catch {expect_near [dict get $figures $name] $value $tolerance} message]} {
        fail "$name: $message"
    }
}

proc expect_figures_of {cells expected} {
    # expected: figure and value pairs, exact to 1e-6 relative
    set figures [figures $cells]
    foreach {name value} $expected {
        expect_figure $figures $name $value 1e-6
    }
}

proc run_bench {args} {
    # A netlist for SIGNOFF_NETLIST may be given first, as -netlist PATH
    global root env
    unset -nocomplain env(SIGNOFF_NETLIST)
    if {[lindex $args 0] eq "-netlist"} {
        set env(SIGNOFF_NETLIST) [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set result [run_script [file join $root bench layout_rules.tcl] {*}$args]
    unset -nocomplain env(SIGNOFF_NETLIST)
    return $result
}

proc expect_bench_failure {pattern args} {
    set result [run_bench {*}$args]
    if {[dict get $result status] == 0} {
        fail "bench passed and printed \"[string trim [dict get $result out]]\""
    }
    if {[string trim [dict get $result out]] ne ""} {
        fail "bench failed but printed \"[string trim [dict get $result out]]\""
    }
    if {![string match -nocase $pattern [dict get $result err]]} {
        fail "message \"[string trim [dict get $result err]]\" does not match \"$pattern\""
    }
}

proc tie {x1 y1 x2 y2} {
    return [list [list box activ $x1 $y1 $x2 $y2] [list box psd $x1 $y1 $x2 $y2]]
}

# A clean layout: an N+ area 7 um from its tie, a wide Metal2 pair at 0.5 um,
# a Via4 1 um from a MIM
set clean [list top [list \
    {box activ 0 0 2 10} {*}[tie 7 0 8 10] \
    {box metal2 0 20 1 22} {box metal2 1.5 20 2.5 22} \
    {box mim 20 0 30 10} {box metal5 19 -1 31 11} {box via4 31 0 31.2 0.2} \
    {box gatpoly 0 4 2 5} {text metal1 0 0 label}]]

# LU.b

case layout_rules.tie_clean {
    global clean
    expect_figures_of $clean {lub_max_um 7 lub_nplus_um2 20 lub_tie_um2 10}
}

case layout_rules.tie_25um {
    expect_figures_of [list top [list {box activ 0 0 1 1} {*}[tie 25 0 26 1]]] {lub_max_um 25}
}

case layout_rules.tie_euclidean {
    # Far corner (0, 0) to the tie's corner (4, 5)
    set figures [figures [list top [list {box activ 0 0 1 1} {*}[tie 4 5 5 6]]]]
    expect_figure $figures lub_max_um [expr {sqrt(41)}] 1e-4
}

case layout_rules.tie_between_two {
    # The worst point is in the middle, 21 um from both ties
    set figures [figures [list top [list {box activ 0 0 40 2} {*}[tie -2 0 -1 2] {*}[tie 41 0 42 2]]]]
    expect_figure $figures lub_max_um 21 1e-4
}

case layout_rules.tie_off_centre {
    # Ties at unequal distances: the worst point is at x = 14.5, 15.5 um from both
    set figures [figures [list top [list {box activ 0 0 20 1} {*}[tie -2 0 -1 1] {*}[tie 30 0 31 1]]]]
    expect_figure $figures lub_max_um 15.5 1e-4
}

case layout_rules.tie_far_bins {
    # A tie straight above at 61.2 um is nearer than one on the diagonal at 63.6 um
    set cells [list top [list {box activ 0 0 0.2 0.2} {*}[tie 45 45 46 46] {*}[tie -0.1 61.2 0.3 62]]]
    expect_figure [figures $cells] lub_max_um 61.2 1e-4

    # A far tie on the area's side of x = 20 um and a near one past it
    set cells [list top [list {box activ 19.8 0 19.9 0.1} {*}[tie 0 0 0.85 0.1] {*}[tie 21 0 22 0.1]]]
    expect_figure [figures $cells] lub_max_um 1.2 1e-4
}

case layout_rules.tie_worst_area {
    set near {box activ 0 0 2 10}
    set far {box activ 40 0 41 1}
    set ties [concat [tie 7 0 8 10] [tie 15 0 16 1]]
    expect_figures_of [list top [list $far $near {*}$ties]] {lub_max_um 25}
    expect_figures_of [list top [list {*}$ties $near $far]] {lub_max_um 25}
}

case layout_rules.tie_part_of_activ {
    # The p+ part of one Activ is the tie of its N+ part
    expect_figures_of [list top {{box activ 0 0 30 1} {box psd 0 0 20 1}}] \
        {lub_max_um 10 lub_nplus_um2 10 lub_tie_um2 20}
}

case layout_rules.tie_wells {
    # N+ in NWell or under a PWell block or an nSD block is left out, and p+ in
    # NWell is no tie: the N+ area at 0 to 1 is 15 um from the only tie.
    set cells [list top [list \
        {box activ 0 0 1 1} {*}[tie 15 0 16 1] \
        {*}[tie 3 0 4 1] {box nwell 2 -1 5 2} \
        {box activ 40 0 41 1} {box nwell 39 -1 42 2} \
        {box activ 0 40 1 41} {box pwell_block -1 39 2 42} \
        {box activ 40 40 41 41} {box nsd_block 39 39 42 42}]]
    expect_figures_of $cells {lub_max_um 15 lub_nplus_um2 1 lub_tie_um2 1}
}

case layout_rules.tie_missing {
    expect_figures_of [list top {{box activ 0 0 1 1}}] {lub_max_um 1000 lub_tie_um2 0}
}

proc expect_no_tie_distance {cells expected} {
    # No N+ outside NWell: no LU.b distance at all, and the areas that say why
    set figures [figures $cells]
    if {[dict exists $figures lub_max_um]} {
        fail "lub_max_um = [dict get $figures lub_max_um] printed with no N+ to measure"
    }
    foreach {name value} $expected {
        expect_figure $figures $name $value 1e-6
    }
}

case layout_rules.tie_without_nplus {
    # A tie alone, N+ only inside NWell, and a capacitor array's layers alone
    expect_no_tie_distance [list top [tie 0 0 1 1]] {lub_nplus_um2 0 lub_tie_um2 1}
    expect_no_tie_distance [list top [list {box activ 0 0 1 1} {box nwell -1 -1 2 2} {*}[tie 5 0 6 1]]] \
        {lub_nplus_um2 0 lub_tie_um2 1}
    expect_no_tie_distance [list top {{box mim 0 0 3.3 3.3} {box metal5 -0.6 -0.6 3.9 3.9}
        {box via4 1.55 4.9 1.75 5.1}}] {lub_nplus_um2 0 lub_tie_um2 0 via4_mim_min_um 1.6}
}

# Wide-line spacing

proc wide_figures {cells} {
    set figures [figures $cells]
    set result {}
    foreach rule {wide_m1 wide_mn wide10 wide_tm2} {
        lappend result [dict get $figures ${rule}_margin_um] [dict get $figures ${rule}_violations] \
            [dict get $figures ${rule}_pairs]
    }
    return $result
}

proc expect_wide {cells expected} {
    # expected: margin, violations and pairs of each rule
    set found [wide_figures $cells]
    foreach value $found wanted $expected rule {m1 m1 m1 mn mn mn 10 10 10 tm2 tm2 tm2} {
        if {abs($value - $wanted) > 1e-9} {
            fail "got {$found}, expected {$expected} (rule $rule)"
        }
    }
}

set none {1000 0 0}

case layout_rules.wide_clean {
    global clean none
    expect_wide $clean [list {*}$none 0.26 0 1 {*}$none {*}$none]
}

case layout_rules.wide_metal2 {
    global none
    set left {box metal2 0 0 1 2}
    set right {box metal2 1.2 0 2.2 2}
    expect_wide [list top [list $left $right]] [list {*}$none -0.04 1 1 {*}$none {*}$none]
    expect_wide [list top [list $right $left]] [list {*}$none -0.04 1 1 {*}$none {*}$none]

    # The same pair turned a quarter
    expect_wide [list top {{box metal4 0 0 2 1} {box metal4 0 1.2 2 2.2}}] \
        [list {*}$none -0.04 1 1 {*}$none {*}$none]
}

case layout_rules.wide_worst_pair {
    global none
    set pair_close {{box metal2 0 0 1 2} {box metal2 1.2 0 2.2 2}}
    set pair_far {{box metal3 0 0 1 2} {box metal3 1.3 0 2.3 2}}
    expect_wide [list top [concat $pair_close $pair_far]] [list {*}$none -0.04 1 2 {*}$none {*}$none]
    expect_wide [list top [concat $pair_far $pair_close]] [list {*}$none -0.04 1 2 {*}$none {*}$none]
}

case layout_rules.wide_run_and_width {
    global none

    # A run of 0.9 um, or a run of exactly 1 um, is no parallel run above 1 um
    expect_wide [list top {{box metal2 0 0 1 0.9} {box metal2 1.2 0 2.2 0.9}}] \
        [list {*}$none {*}$none {*}$none {*}$none]
    expect_wide [list top {{box metal2 0 0 1 1} {box metal2 1.2 0 2.2 1}}] \
        [list {*}$none {*}$none {*}$none {*}$none]

    # Lines of 0.39 um are not wider than 0.39 um; one of 0.4 um beside a narrow one is
    expect_wide [list top {{box metal2 0 0 0.39 2} {box metal2 0.59 0 0.98 2}}] \
        [list {*}$none {*}$none {*}$none {*}$none]
    expect_wide [list top {{box metal2 0 0 0.4 2} {box metal2 0.6 0 0.8 2}}] \
        [list {*}$none -0.04 1 1 {*}$none {*}$none]
    expect_wide [list top {{box metal2 0 0 0.2 2} {box metal2 0.4 0 0.8 2}}] \
        [list {*}$none -0.04 1 1 {*}$none {*}$none]

    # A wide pad only 0.5 um long on a narrow line gives no wide run
    expect_wide [list top {{box metal2 0 0 0.2 4} {box metal2 -0.8 1 0.2 1.5} {box metal2 0.4 0 0.6 4}}] \
        [list {*}$none {*}$none {*}$none {*}$none]
}

case layout_rules.wide_pad_length {
    # A wide pad on a narrow line gives a wide run as long as the pad: 1 um is
    # not above 1 um, 1.1 um is
    global none
    expect_wide [list top {{box metal2 0 0 0.2 4} {box metal2 -0.8 1 0.2 2} {box metal2 0.4 0 0.6 4}}] \
        [list {*}$none {*}$none {*}$none {*}$none]
    expect_wide [list top {{box metal2 0 0 0.2 4} {box metal2 -0.8 1 0.2 2.1} {box metal2 0.4 0 0.6 4}}] \
        [list {*}$none -0.04 1 1 {*}$none {*}$none]
}

case layout_rules.wide_at_limit {
    # Exactly the required space is no violation
    global none
    expect_wide [list top {{box metal2 0 0 1 2} {box metal2 1.24 0 2.24 2}}] \
        [list {*}$none 0 0 1 {*}$none {*}$none]
    expect_wide [list top {{box metal3 0 0 12 12} {box metal3 12.6 0 24.6 12}}] \
        [list {*}$none 0.36 0 1 0 0 1 {*}$none]
}

case layout_rules.wide_seam {
    # A wide line drawn as two halves side by side has no space at its seam
    global none
    expect_wide [list top {{box metal2 0 0 0.5 2} {box metal2 0.5 0 1 2} {box metal2 1.3 0 1.5 2}}] \
        [list {*}$none 0.06 0 1 {*}$none {*}$none]
    expect_wide [list top {{box metal2 0 0 1 2} {box metal2 0.2 0 0.7 2} {box metal2 1.3 0 1.5 2}}] \
        [list {*}$none 0.06 0 1 {*}$none {*}$none]
}

case layout_rules.wide_metal1 {
    global none
    expect_wide [list top {{box metal1 0 0 0.5 2} {box metal1 0.7 0 1.2 2}}] \
        [list -0.02 1 1 {*}$none {*}$none {*}$none]
    expect_wide [list top {{box metal1 0 0 0.3 2} {box metal1 0.5 0 0.8 2}}] \
        [list {*}$none {*}$none {*}$none {*}$none]
}

case layout_rules.wide_10um {
    # Passes the 0.24 um rule at 0.3 um and fails the 0.6 um one
    global none
    expect_wide [list top {{box metal3 0 0 12 12} {box metal3 12.3 0 24.3 12}}] \
        [list {*}$none 0.06 0 1 -0.3 1 1 {*}$none]

    # A run of exactly 10 um does not count, so only the 0.24 um rule applies
    expect_wide [list top {{box metal5 0 0 12 12} {box metal5 12.3 2 24.3 14}}] \
        [list {*}$none 0.06 0 1 {*}$none {*}$none]
    expect_wide [list top {{box metal1 0 0 12 12} {box metal1 12.3 0 24.3 12}}] \
        [list 0.08 0 1 {*}$none -0.3 1 1 {*}$none]
}

case layout_rules.wide_topmetal2 {
    global none
    expect_wide [list top {{box topmetal2 0 0 6 60} {box topmetal2 10.5 0 16.5 60}}] \
        [list {*}$none {*}$none {*}$none -0.5 1 1]
    expect_wide [list top {{box topmetal2 0 0 6 50} {box topmetal2 10.5 0 16.5 50}}] \
        [list {*}$none {*}$none {*}$none {*}$none]
    expect_wide [list top {{box topmetal2 0 0 5 60} {box topmetal2 9.5 0 14.5 60}}] \
        [list {*}$none {*}$none {*}$none {*}$none]
}

case layout_rules.wide_split_line {
    # A wide line in four abutting pieces and a path beside it make one pair
    global none
    set cells [list top {
        {box metal2 0 0 1 0.5} {box metal2 0 0.5 1 1} {box metal2 0 1 0.6 1.5} {box metal2 0.6 1 1 1.5}
        {box metal2 0 1.5 1 2}
        {path metal2 0.2 0 {1.3 0 1.3 2}}}]
    expect_wide $cells [list {*}$none -0.04 1 1 {*}$none {*}$none]
}

case layout_rules.wide_notch {
    # A U of wide arms: the notch between them counts as a space
    global none
    set cells [list top {{polygon metal2 {0 0 2.2 0 2.2 3 1.2 3 1.2 1 1 1 1 3 0 3}}}]
    expect_wide $cells [list {*}$none -0.04 1 1 {*}$none {*}$none]
}

# Via4 to MIM

proc via_figures {cells} {
    set figures [figures $cells]
    return [list [dict get $figures via4_mim_min_um] [dict get $figures via4_mim_violations] \
        [dict get $figures via4_count] [dict get $figures mim_count]]
}

proc expect_via {cells expected} {
    set found [via_figures $cells]
    foreach value $found wanted $expected {
        if {abs($value - $wanted) > 1e-9} {
            fail "got {$found}, expected {$expected}"
        }
    }
}

case layout_rules.via_clean {
    global clean
    expect_via $clean {1 0 1 1}
}

case layout_rules.via_close {
    set plate {box mim 0 0 10 10}
    set close {box via4 10.5 2 10.7 2.2}
    set far {box via4 10.9 5 11.1 5.2}
    expect_via [list top [list $plate $close $far]] {0.5 1 2 1}
    expect_via [list top [list $far $close $plate]] {0.5 1 2 1}
}

case layout_rules.via_diagonal {
    # Corner to corner, 0.3 and 0.4 um apart on the axes
    expect_via [list top {{box mim 0 0 10 10} {box via4 10.3 10.4 10.5 10.6}}] {0.5 1 1 1}
}

case layout_rules.via_on_plate {
    expect_via [list top {{box mim 0 0 10 10} {box via4 5 5 5.2 5.2}}] {0 1 1 1}
}

case layout_rules.via_without_plate {
    expect_via [list top {{box via4 5 5 5.2 5.2}}] {1000 0 1 0}
    expect_via [list top {{box mim 0 0 10 10}}] {1000 0 0 1}
}

# A capacitor array's kind

case layout_rules.cap_array {
    # Two by two units as the CDAC array draws them: 3.3 um MIMs in Metal5 plates of
    # 4.5 um at a 5.1 um pitch, 0.6 um apart, and a Via4 on a tab 1.01 um beyond a MIM.
    global none

    # Four plate pairs, none closer than 0.6 um; the via 0.91 um from its MIM; no N+.
    set unit {{box mim -1.65 -1.65 1.65 1.65} {box metal5 -2.25 -2.25 2.25 2.25}}
    set cells [list unit $unit top {{aref unit 2 2 0 0 5.1 0 0 5.1}
        {box metal5 -0.25 -2.81 0.25 -2.15} {box via4 -0.1 -2.76 0.1 -2.56}}]
    expect_no_tie_distance $cells {lub_nplus_um2 0 lub_tie_um2 0}
    expect_wide $cells [list {*}$none 0.36 0 4 {*}$none {*}$none]
    expect_via $cells {0.91 0 1 4}
}

# Hierarchy

case layout_rules.sref_turns {
    # A via at (0, 0.5) to (0.2, 0.7) in its cell, placed at (11, 0) beside a
    # plate that ends at x = 10. A quarter turn puts it at 10.3 to 10.5; with a
    # reflection first it lands at 11.5 to 11.7.
    set via {via {{box via4 0 0.5 0.2 0.7}}}
    expect_via [list {*}$via top {{box mim 0 0 10 10} {sref via 11 0 90}}] {0.3 1 1 1}
    expect_via [list {*}$via top {{box mim 0 0 10 10} {sref via 11 0 90 1}}] {1.5 0 1 1}
    expect_via [list {*}$via top {{box mim 0 0 10 10} {sref via 11 0 270}}] {1.5 0 1 1}
    expect_via [list {*}$via top {{box mim 0 0 10 10} {sref via 11 0 180 1}}] {0.8 1 1 1}
}

case layout_rules.nested_cells {
    # The via cell turned half way in a middle cell, which the top turns a quarter:
    # three quarters in all, so the via spans x = 11.5 to 11.7.
    set cells {
        via {{box via4 0 0.5 0.2 0.7}}
        middle {{sref via 0 0 180}}
        top {{box mim 0 0 10 10} {sref middle 11 0 90}}
    }
    expect_via $cells {1.5 0 1 1}
}

case layout_rules.aref_array {
    # Three columns at a 2 um pitch and two rows at 3 um: the last column's vias
    # sit 0.6 um from the plate at x = 6
    set cells {
        via {{box via4 0 0 0.2 0.2}}
        top {{box mim 5.8 -5 16 10} {aref via 3 2 1 0 2 0 0 3}}
    }
    expect_via $cells {0.6 2 6 1}

    # Turned a quarter, the columns climb in y toward a plate above them
    set cells {
        via {{box via4 0 0 0.2 0.2}}
        top {{box mim -5 5.8 10 16} {aref via 3 2 0 1 0 2 -3 0 90}}
    }
    expect_via $cells {0.6 2 6 1}
}

case layout_rules.tie_in_cells {
    # Ties placed twice from one cell; the N+ area lies between them
    set cells [list tap [tie 0 0 1 2] top [list {box activ 0 0 30 2} {sref tap -1 0} {sref tap 31 2 180}]]
    set figures [figures $cells]
    expect_figure $figures lub_max_um 15 1e-4
    expect_figure $figures lub_tie_um2 4 1e-9
}

# Shapes

case layout_rules.non_manhattan {
    expect_error {figures {top {{polygon metal2 {0 0 2 0 1 1}}}}} "*not Manhattan*"
    expect_error {figures {top {{path via4 0.2 0 {0 0 1 1}}}}} "*not Manhattan*"

    # On a layer that no rule reads it does not matter
    expect_via {top {{polygon gatpoly {0 0 2 0 1 1}} {box via4 0 0 0.2 0.2}}} {1000 0 1 0}
}

case layout_rules.inductor_marker {
    expect_error {figures {top {{box inductor 0 0 10 10}}}} "*inductor*"
}

case layout_rules.missing_cell {
    expect_error {figures {top {{box via4 0 0 0.2 0.2}}} other} "*other is not in the file*"
    expect_error {figures {top {{sref nowhere 0 0}}}} "*nowhere*not in the file*"
}

case layout_rules.shape_areas {
    # Metal2 areas after reading: an L path with mitred corner, the same with
    # extended ends, an L polygon and a polygon that overlaps itself
    set path [gds_file {top {
        {path metal2 1 0 {0 0 5 0 5 5}}
        {path metal3 1 2 {0 0 5 0 5 5}}
        {polygon metal1 {0 0 4 0 4 1 1 1 1 3 0 3}}
        {polygon metal4 {0 0 2 0 2 2 1 2 1 1 3 1 3 3 0 3}}}}]
    set shapes [dahcorr::layout::flatten [dahcorr::layout::read_gds $path] top]
    foreach layer {metal2 metal3 metal1 metal4} area {10 11 6 8} {
        set rects [dahcorr::layout::disjoint [dict get $shapes $layer] 1000]
        expect_near [expr {[dahcorr::layout::area $rects] / 1e6}] $area 1e-9
    }
}

case layout_rules.database_unit {
    # The clean layout in 5 nm units reads the same
    global clean dbu_nm
    set dbu_nm 5
    set figures [figures $clean]
    set dbu_nm 1
    expect_figure $figures lub_max_um 7 1e-6
    expect_figure $figures wide_mn_margin_um 0.26 1e-6
    expect_figure $figures via4_mim_min_um 1 1e-6
    expect_figure $figures lub_tie_um2 10 1e-6
}

# Command line

case layout_rules.bench_figures {
    global clean
    set printed [printed_figures bench [run_bench [gds_file $clean] top]]
    expect_equal [dict keys $printed] [list {*}{lub_max_um lub_nplus_um2 lub_tie_um2 wide_m1_margin_um wide_m1_violations
        wide_m1_pairs wide_mn_margin_um wide_mn_violations wide_mn_pairs wide10_margin_um
        wide10_violations wide10_pairs wide_tm2_margin_um wide_tm2_violations wide_tm2_pairs
        via4_mim_min_um via4_mim_violations via4_count mim_count}]
    expect_near [dict get $printed lub_max_um] 7 1e-6
    expect_near [dict get $printed wide_mn_margin_um] 0.26 1e-6
    expect_near [dict get $printed via4_mim_min_um] 1 1e-6
}

case layout_rules.bench_no_nplus {
    # A plate, its via and no diffusion: every figure but lub_max_um, and a note that says why
    set gds [gds_file [list top {{box mim 0 0 3.3 3.3} {box metal5 -0.6 -0.6 3.9 3.9}
        {box via4 1.55 4.9 1.75 5.1}}]]
    set result [run_bench $gds top]
    set printed [printed_figures bench $result]
    expect_equal [dict keys $printed] [list {*}{lub_nplus_um2 lub_tie_um2 wide_m1_margin_um
        wide_m1_violations wide_m1_pairs wide_mn_margin_um wide_mn_violations wide_mn_pairs
        wide10_margin_um wide10_violations wide10_pairs wide_tm2_margin_um wide_tm2_violations
        wide_tm2_pairs via4_mim_min_um via4_mim_violations via4_count mim_count}]
    expect_equal [dict get $printed lub_nplus_um2] 0
    expect_near [dict get $printed via4_mim_min_um] 1.6 1e-6
    if {![string match "*no N+*lub_max_um is not printed*" [dict get $result err]]} {
        fail "no note of the missing N+ in \"[string trim [dict get $result err]]\""
    }
}

case layout_rules.bench_netlist {
    # Under signoff the netlist must hold the cell measured
    global clean
    set gds [gds_file $clean]
    set netlist [file join [scratch] cells.spice]
    set channel [open $netlist w]
    puts $channel "* extracted\n.subckt top_other a b\n.ends\n.SUBCKT top a b\nr1 a b 1k\n.ends"
    close $channel
    set result [run_bench -netlist $netlist $gds top]
    if {[dict get $result status] != 0 || ![string match "lub_max_um = 7\n*" [dict get $result out]]} {
        fail "bench exited [dict get $result status]: [string trim [dict get $result err]]"
    }
    set channel [open $netlist w]
    puts $channel "* extracted\n.subckt top_other a b\n.ends"
    close $channel
    expect_bench_failure "*no subcircuit top*" -netlist $netlist $gds top
    expect_bench_failure "*netlist*missing*" -netlist [file join [scratch] none.spice] $gds top
}

case layout_rules.bench_missing_file {
    expect_bench_failure "*missing*" [file join [scratch] none.gds] top
}

case layout_rules.bench_arguments {
    global clean
    expect_bench_failure "*usage*" [gds_file $clean]
}

case layout_rules.bench_truncated {
    global clean
    set bytes [gds_bytes $clean]
    set path [file join [scratch] cut.gds]
    foreach length [list 3 [expr {[string length $bytes] / 2 + 1}] [expr {[string length $bytes] - 4}]] {
        set channel [open $path wb]
        puts -nonewline $channel [string range $bytes 0 $length-1]
        close $channel
        expect_bench_failure "*truncated*" $path top
    }
}

case layout_rules.bench_garbled {
    global clean
    set bytes [gds_bytes $clean]
    set path [file join [scratch] garbled.gds]

    # The UNITS record given a length of 2
    set at [string first [binary format Sucucu 20 3 5] $bytes]
    set channel [open $path wb]
    puts -nonewline $channel [string replace $bytes $at $at+1 [binary format S 2]]
    close $channel
    expect_bench_failure "*garbled*" $path top

    # Not a GDS at all
    set channel [open $path w]
    puts $channel "lub_max_um = 1"
    close $channel
    expect_bench_failure "*not a GDSII file*" $path top
}

case layout_rules.bench_top_cell {
    global clean
    expect_bench_failure "*gilbert_core is not in the file*" [gds_file $clean] gilbert_core
}
