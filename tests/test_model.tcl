# Parameters, netlists and comparison of the model bench

source [file join $root tcl bench.tcl]
source [file join $root tcl model.tcl]

# Synthetic cell: IT 500 nA, Y at its window level gives half of it to X, kappa 0.8 on X and
# 0.7 on Y at UT = 25 mV, an offset of 20 pA, output resistance 50 and 60 Mohm
proc synthetic_currents {} {
    set thermal 0.025
    set base 1e-11
    set x_saturated 250e-9
    set y_saturated 500e-9
    set x_slope [expr {$x_saturated * 0.8 / (2 * $thermal)}]
    set y_slope [expr {$y_saturated * 0.7 / (2 * $thermal)}]
    return [dict create base $base tail 5e-7 \
        up [expr {$base - 0.05 / 5e7}] down [expr {$base + 0.05 / 6e7}] \
        x_plus [expr {$base + $x_slope * 0.002}] x_minus [expr {$base - $x_slope * 0.002}] \
        x_high [expr {$base + $x_saturated}] x_low [expr {$base - $x_saturated}] \
        y_plus [expr {$base + $y_slope * 0.002}] y_minus [expr {$base - $y_slope * 0.002}] \
        y_high [expr {$base + $y_saturated}] y_low [expr {$base - $y_saturated}] \
        zero 2e-11]
}

# thermal_voltage
case thermal_voltage.room_and_hot {
    expect_near [dahcorr::thermal_voltage 27] 0.0258649 1e-5
    expect_near [dahcorr::thermal_voltage 70] 0.0295704 1e-5
}

case thermal_voltage.garbled {
    expect_error {dahcorr::thermal_voltage warm}
}

# cell_parameters
case cell_parameters.known_cell {
    set cell [dahcorr::cell_parameters [synthetic_currents] 0.025 0.002 0.3 0.05]
    expect_near [dict get $cell it] 5e-7 1e-9
    expect_near [dict get $cell kappa_x] 0.8 1e-9
    expect_near [dict get $cell kappa_y] 0.7 1e-9
    expect_near [dict get $cell i_offset] 2e-11 1e-9
    expect_near [dict get $cell r_out_up] 5e7 1e-9
    expect_near [dict get $cell r_out_down] 6e7 1e-9
    expect_near [dict get $cell output_ratio] 1.0 1e-9
}

case cell_parameters.resistances_in_both_orders {
    set currents [synthetic_currents]
    dict set currents up [expr {1e-11 - 0.05 / 7e7}]
    dict set currents down [expr {1e-11 + 0.05 / 4e7}]
    set cell [dahcorr::cell_parameters $currents 0.025 0.002 0.3 0.05]
    expect_near [dict get $cell r_out_up] 7e7 1e-9
    expect_near [dict get $cell r_out_down] 4e7 1e-9
}

case cell_parameters.swapped_sign {
    set currents [synthetic_currents]
    set high [dict get $currents x_high]
    dict set currents x_high [dict get $currents x_low]
    dict set currents x_low $high
    expect_error {dahcorr::cell_parameters $currents 0.025 0.002 0.3 0.05} "*saturated current of X*"
}

case cell_parameters.current_into_bal {
    # A conductance of the wrong sign means the top plate was not forced from ground
    set currents [synthetic_currents]
    dict set currents up [expr {1e-11 + 1e-9}]
    expect_error {dahcorr::cell_parameters $currents 0.025 0.002 0.3 0.05} "*above bal*"
}

case cell_parameters.missing_and_garbled {
    set currents [dict remove [synthetic_currents] y_low]
    expect_error {dahcorr::cell_parameters $currents 0.025 0.002 0.3 0.05} "*y_low*"
    set currents [synthetic_currents]
    dict set currents zero 2e-11x
    expect_error {dahcorr::cell_parameters $currents 0.025 0.002 0.3 0.05} "*zero*"
}

# cell_steps and divider_steps
case cell_steps.every_current {
    set text [dahcorr::cell_steps 0.877 0.0416]
    foreach name {tail base up down x_plus x_minus x_high x_low y_plus y_minus y_high y_low zero} {
        if {[string first "echo \"i_$name = \$&i_$name\"" $text] < 0} {
            fail "no echo of i_$name"
        }
    }
    foreach line {"alter vtop dc=0.927" "alter vtop dc=0.827" "alter vxg dc=0.3" "alter vyg dc=-0.3"} {
        if {[string first $line $text] < 0} {
            fail "no \"$line\""
        }
    }
}

case divider_steps.both_inputs {
    set text [dahcorr::divider_steps high]
    foreach line {"print c1_ct_x_high" "print c1_ct_y_high" "let c1_ct_y_high = abs(v(gyp) - v(gyn))"} {
        if {[string first $line $text] < 0} {
            fail "no \"$line\""
        }
    }
}

# model_stimulus
case model_stimulus.levels {
    set lines [split [string trim [dahcorr::model_stimulus 0.15 0.6 11]] \n]
    expect_equal [llength $lines] 13
    expect_equal [lindex $lines 0] "lo_pos 1 0 0 0.15 0.15"
    expect_equal [lindex $lines 1] "lo_neg -1 0 0 -0.15 0.15"
    expect_equal [lindex $lines 2] "hi_0 -1 1 0 -0.600000 0.600000"
    expect_equal [lindex $lines 7] "hi_5 0 1 0 0.000000 0.600000"
    expect_equal [lindex $lines 9] "hi_7 1 1 0 0.240000 0.600000"
    expect_equal [lindex $lines 12] "hi_10 1 1 0 0.600000 0.600000"
}

# read_model_frames
case read_model_frames.known_file {
    set frames [dahcorr::read_model_frames [file join $root tests cases model_frames.txt]]
    expect_equal [llength $frames] 3
    expect_equal [dict get [lindex $frames 1] code] -193
    expect_equal [dict get [lindex $frames 1] label] lo_neg
    expect_near [dict get [lindex $frames 2] window] -190.8041 1e-9
    expect_near [dict get [lindex $frames 2] x] -0.6 1e-9
}

proc model_file {text} {
    return [write_file [file join [scratch] frames.txt] $text]
}

case read_model_frames.garbled {
    expect_error {dahcorr::read_model_frames [model_file "lo_pos 1 0 0.15 0.15 197 1\n"]} "*7 fields*"
    expect_error {dahcorr::read_model_frames [model_file "lo_pos 1 0 0.15 0.15 19.7 1 197.2\n"]} "*code*"
    expect_error {dahcorr::read_model_frames [model_file "lo_pos 1 0 0.15 0.15 197 0 197.2\n"]} "*valid is low*"
    expect_error {dahcorr::read_model_frames [model_file "lo_pos 1 0 0.15 0.15 197 1 nan\n"]} "*window*"
    expect_error {dahcorr::read_model_frames [model_file ""]} "*empty*"
    expect_error {dahcorr::read_model_frames [file join [scratch] none.txt]}
}

# compare_frames
proc model_frame {label x window {code {}}} {
    if {$code eq ""} {
        set code [expr {int(round($window))}]
    }
    return [dict create label $label sign 1 range 1 x $x y 0.6 code $code window $window]
}

proc linear_sweep {} {
    set frames {}
    for {set k 0} {$k < 11} {incr k} {
        set x [expr {0.12 * $k - 0.6}]
        lappend frames [model_frame hi_$k $x [expr {300.0 * $x}]]
    }
    return $frames
}

case compare_frames.worst_of_both_signs {
    # 190 against 200 is 5 %, -200 against -190 is 5.263 %
    set frames [list [model_frame lo_pos 0.15 1e6 190] [model_frame lo_neg -0.15 -1e6 -200] {*}[linear_sweep]]
    set codes [list [dict create label lo_pos code 200] [dict create label lo_neg code -190]]
    set figures [dahcorr::compare_frames $frames $codes {KAPPA_X 0.79}]
    expect_near [dict get $figures fs_error_pct] [expr {1000.0 / 190}] 1e-9
    expect_equal [dict get $figures fs_least_lsb] 190
    expect_near [dict get $figures hi_nl_pct] 0 1e-9
    expect_equal [dict get $figures model_lo_neg_lsb] -200
    expect_equal [dict get $figures transistor_lo_pos_lsb] 200
    expect_near [dict get $figures kappa_x] 0.79 1e-12

    # The other order
    set frames [list [model_frame lo_pos 0.15 1e6 200] [model_frame lo_neg -0.15 -1e6 -190] {*}[linear_sweep]]
    set codes [list [dict create label lo_pos code 190] [dict create label lo_neg code -200]]
    set figures [dahcorr::compare_frames $frames $codes {}]
    expect_near [dict get $figures fs_error_pct] [expr {1000.0 / 190}] 1e-9
}

case compare_frames.sign_error {
    # A model of the wrong sign is 200 % off
    set frames [list [model_frame lo_pos 0.15 0 -200] [model_frame lo_neg -0.15 0 -200] {*}[linear_sweep]]
    set codes [list [dict create label lo_pos code 200] [dict create label lo_neg code -200]]
    expect_near [dict get [dahcorr::compare_frames $frames $codes {}] fs_error_pct] 200 1e-9
}

case compare_frames.nonlinearity_of_the_sweep {
    # A bump of 6 LSB at zero on a 180 LSB full scale; lo frames stay out of the fit
    set sweep [linear_sweep]
    lset sweep 5 [model_frame hi_5 0.0 6.0]
    set frames [list [model_frame lo_pos 0.15 5000 200] [model_frame lo_neg -0.15 5000 -200] {*}$sweep]
    set codes [list [dict create label lo_pos code 200] [dict create label lo_neg code -200]]
    set xs {}
    set ys {}
    foreach frame $sweep {
        lappend xs [dict get $frame x]
        lappend ys [dict get $frame window]
    }
    set expected [dahcorr::nonlinearity_pct $xs $ys]
    expect_near [dict get [dahcorr::compare_frames $frames $codes {}] hi_nl_pct] $expected 1e-9
    if {$expected < 2.5 || $expected > 3.5} {
        fail "the bump gives $expected %"
    }
}

case compare_frames.missing {
    set frames [list [model_frame lo_pos 0.15 0 200] {*}[linear_sweep]]
    set codes [list [dict create label lo_pos code 200] [dict create label lo_neg code -200]]
    expect_error {dahcorr::compare_frames $frames $codes {}} "*lo_neg*"
    set frames [list [model_frame lo_pos 0.15 0 200] [model_frame lo_neg -0.15 0 -200] {*}[lrange [linear_sweep] 0 9]]
    expect_error {dahcorr::compare_frames $frames $codes {}} "*10 high-range levels*"
    set frames [list [model_frame lo_pos 0.15 0 200] [model_frame lo_neg -0.15 0 -200] {*}[linear_sweep]]
    set codes [list [dict create label lo_pos code 0] [dict create label lo_neg code -200]]
    expect_error {dahcorr::compare_frames $frames $codes {}} "*zero*"
}

# model_figures
case model_figures.least_of_both_signs {
    # The least magnitude is taken whichever sign holds it
    set frames [list [model_frame lo_pos 0.15 1e6 190] [model_frame lo_neg -0.15 -1e6 -200] {*}[linear_sweep]]
    set figures [dahcorr::model_figures $frames {C1_CT_X_LOW 0.2}]
    expect_equal [dict get $figures fs_least_lsb] 190
    expect_equal [dict get $figures model_lo_pos_lsb] 190
    expect_equal [dict get $figures model_lo_neg_lsb] -200
    expect_near [dict get $figures hi_nl_pct] 0 1e-9
    expect_near [dict get $figures c1_ct_x_low] 0.2 1e-12
    if {[dict exists $figures fs_error_pct]} {
        fail "the model's own figures hold a comparison with the transistors"
    }
    set frames [list [model_frame lo_pos 0.15 1e6 200] [model_frame lo_neg -0.15 -1e6 -190] {*}[linear_sweep]]
    expect_equal [dict get [dahcorr::model_figures $frames {}] fs_least_lsb] 190
}

case model_figures.same_as_the_comparison {
    # The model bench and the model-only bench print the same model figures
    set sweep [linear_sweep]
    lset sweep 5 [model_frame hi_5 0.0 6.0]
    set frames [list [model_frame lo_pos 0.15 5000 211] [model_frame lo_neg -0.15 5000 -207] {*}$sweep]
    set codes [list [dict create label lo_pos code 200] [dict create label lo_neg code -200]]
    set compared [dahcorr::compare_frames $frames $codes {KAPPA_Y 0.7}]
    dict for {name value} [dahcorr::model_figures $frames {KAPPA_Y 0.7}] {
        expect_equal [dict get $compared $name] $value
    }
    expect_equal [dict get [dahcorr::model_figures $frames {}] fs_least_lsb] 207
}

case model_figures.missing {
    set frames [list [model_frame lo_pos 0.15 0 200] {*}[linear_sweep]]
    expect_error {dahcorr::model_figures $frames {}} "*lo_neg*"
    set frames [list [model_frame lo_pos 0.15 0 200] [model_frame lo_neg -0.15 0 -200] {*}[lrange [linear_sweep] 0 9]]
    expect_error {dahcorr::model_figures $frames {}} "*10 high-range levels*"
    expect_error {dahcorr::model_figures {} {}} "*lo_pos*"
}

# The bench's argument
case model_bench.unknown_argument {
    expect_error {exec tclsh [file join $root bench model.tcl] --frames-only} "*usage*"
    expect_error {exec tclsh [file join $root bench model.tcl] --model-only extra} "*usage*"
}

# netlist_cells
case netlist_cells.names {
    expect_equal [dahcorr::netlist_cells [file join $root tests cases netlist_cells.spice]] {tail cdac}
    expect_error {dahcorr::netlist_cells [file join $root tests cases flatten_leaf.spice.none]}
    expect_error {dahcorr::netlist_cells [file join $root tests cases flatten_twice.spice]} "*no subcircuit*"
}

# flatten
case flatten.skips_listed_cells {
    set text [dahcorr::flatten [file join $root tests cases flatten_top.spice] {leaf} {$ROOT /project}]
    foreach wanted {".subckt mid a b" "Xtop a b mid" {simulation="/project/build/logic.so"}
            "* .include flatten_leaf.spice: from the sign-off netlist"} {
        if {[string first $wanted $text] < 0} {
            fail "no \"$wanted\" in the flattened text"
        }
    }
    if {[string first "R1 a b 1k" $text] >= 0} {
        fail "the listed cell's definition came in"
    }
}

case flatten.inlines_unlisted_cells {
    set text [dahcorr::flatten [file join $root tests cases flatten_top.spice] {} {}]
    if {[string first "R1 a b 1k" $text] < 0} {
        fail "the leaf was not inlined"
    }
    if {[string first {$ROOT/build} $text] < 0} {
        fail "a name was replaced without a substitution"
    }
}

case flatten.twice_and_missing {
    expect_error {dahcorr::flatten [file join $root tests cases flatten_twice.spice] {}} "*twice*"
    expect_error {dahcorr::flatten [file join $root tests cases flatten_missing.spice] {}} "*cannot read*"
}

# value_of
case value_of.last_value {
    expect_near [dahcorr::value_of "gain = 0.5\nother = 2\ngain = 0.789\n" gain] 0.789 1e-12
    expect_near [dahcorr::value_of "c_window = 2.5089e-11\n" c_window] 2.5089e-11 1e-12
}

case value_of.missing_and_garbled {
    expect_error {dahcorr::value_of "gains = 0.5\n" gain} "*no value*"
    expect_error {dahcorr::value_of "gain = nan\n" gain} "*not a number*"
    expect_error {dahcorr::value_of "gain = 0.5x\n" gain} "*not a number*"
}

# bench_env
case bench_env.missing {
    global env
    set env(DAHCORR_TEST_SET) 1
    unset -nocomplain env(DAHCORR_TEST_UNSET)
    expect_equal [dahcorr::bench_env {DAHCORR_TEST_SET}] {DAHCORR_TEST_SET 1}
    expect_error {dahcorr::bench_env {DAHCORR_TEST_SET DAHCORR_TEST_UNSET}} "*DAHCORR_TEST_UNSET*"
    unset env(DAHCORR_TEST_SET)
}

# weights_deck
case weights_deck.corner_and_netlist {
    set text [dahcorr::weights_deck $root /run/header.spice /run/cells.spice]
    if {![string match ".include /run/header.spice\n.include /run/cells.spice\n*" $text]} {
        fail "the deck does not start with the two includes: [string range $text 0 80]"
    }
    foreach wanted {"Xarray top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 avss cdac_array"
            "print top_avss_ff unit_ff" ".endc"} {
        if {[string first $wanted $text] < 0} {
            fail "no \"$wanted\" in the deck"
        }
    }
    if {[string first "dahcorr CDAC array:" $text] >= 0} {
        fail "the title line came in below the includes"
    }
    expect_error {dahcorr::weights_deck [scratch] h n} "*cannot read*cdac_weights.spice*"
}

# upper_levels
proc parent_tree {} {
    # ip/parent.spice over ip/leaf.spice, and a netlist of the leaf alone
    set dir [scratch]
    write_file [file join $dir ip parent.spice] \
        ".include leaf.spice\n.subckt parent a b\nXleaf a b leaf\n.ends parent\n"
    write_file [file join $dir ip leaf.spice] ".subckt leaf a b\nR1 a b 1k\n.ends leaf\n"
    write_file [file join $dir leaf_netlist.spice] ".subckt LEAF a b\nC1 a b 1f\n.ends\n"
    write_file [file join $dir parent_netlist.spice] ".subckt parent a b\n.ends\n"
    return $dir
}

case upper_levels.parent_over_netlist_leaf {
    set dir [parent_tree]
    set text [dahcorr::upper_levels $dir [file join $dir leaf_netlist.spice] parent]
    foreach wanted {".subckt parent a b" "Xleaf a b leaf" "* .include leaf.spice: from the sign-off netlist"} {
        if {[string first $wanted $text] < 0} {
            fail "no \"$wanted\" in {$text}"
        }
    }
    if {[string first "R1 a b 1k" $text] >= 0} {
        fail "the leaf's schematic came in"
    }
}

case upper_levels.listed_parent {
    # A netlist that holds the parent itself keeps it
    set dir [parent_tree]
    expect_equal [dahcorr::upper_levels $dir [file join $dir parent_netlist.spice] parent] ""
}

case upper_levels.missing {
    set dir [parent_tree]
    expect_error {dahcorr::upper_levels $dir [file join $dir leaf_netlist.spice] other} "*cannot read*other.spice*"
    expect_error {dahcorr::upper_levels $dir [file join $dir none.spice] parent} "*cannot read*none.spice*"
}

# The model's bit weights
case model.drawn_weights {
    # Bit 8 heavy by 50 units: a word with bit 8 set needs 50 units less below it, so the code of
    # the frame at 98 LSB rises by 50, and at -277 LSB bits 7 to 0 no longer reach, so the code
    # stops at -256. A word without bit 8 keeps its code.
    set stimulus "lo_pos 1 0 0 0.15 0.15\nlo_neg -1 0 0 -0.15 0.15\nmid 1 0 0 0.05 0.15\n"
    foreach name {ideal heavy} weights {{} {WEIGHT_8 306.0}} {
        set dir [scratch]
        foreach frame [dahcorr::run_model $root $dir [dict merge {CMP_NOISE 0} $weights] $stimulus] {
            set code($name,[dict get $frame label]) [dict get $frame code]
        }
    }
    if {$code(ideal,mid) < 95 || $code(ideal,mid) > 101} {
        fail "ideal weights give $code(ideal,mid) at 98 LSB"
    }
    expect_equal $code(heavy,mid) [expr {$code(ideal,mid) + 50}]
    expect_equal $code(heavy,lo_neg) -256
    expect_equal $code(heavy,lo_pos) $code(ideal,lo_pos)
}
