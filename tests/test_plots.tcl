# Datasheet plots: curves, run files and the script's failures

source [file join $root tools plots.tcl]

proc cells {core} {
    return "* The cells of a bench\n* gilbert_core$core\n.subckt gilbert_core a b\n.ends\n"
}

proc fake_run {} {
    # A whole run without the model's parameters, so that the script always stops before
    # it writes anything
    set run [scratch]
    foreach corner {tt slow_cold fast_hot} {
        set dir [file join $run spec linearity $corner]
        write_file [file join $dir linearity.txt] [case_file plots_linearity.txt]
        write_file [file join $dir cells.spice] [cells ", extracted by Magic"]
        set dir [file join $run spec noise $corner]
        write_file [file join $dir onoise.txt] [case_file plots_onoise.txt]
        write_file [file join $dir command.log] [case_file plots_noise_command.log]
        write_file [file join $dir cells.spice] [cells ", extracted by Magic"]
    }
    for {set n 1} {$n <= 30} {incr n} {
        set dir [file join $run spec offset tt_sample_$n]
        write_file [file join $dir post.log] "offset_lsb = [expr {$n % 7 - 3}]\n"
        write_file [file join $dir cells.spice] [cells ", extracted by Magic"]
    }
    return $run
}

proc expect_stop {run pattern} {
    set result [run_script [file join tools plots.tcl] $run test]
    if {[dict get $result status] != 1} {
        fail "exit status [dict get $result status], expected 1"
    }
    set err [string trim [dict get $result err]]
    if {![string match -nocase "plots: $pattern" $err]} {
        fail "message \"$err\" does not match \"$pattern\""
    }
}

# residuals
case plots.residuals_symmetric {
    # y = x + 0.01 + (x^2 - 0.009) on 11 levels: the square term is orthogonal to the line,
    # so the fit is y = x + 0.01 and full scale is its smaller peak value, 0.14
    lassign [plots::linearity [file join tests cases plots_linearity.txt]] xs ys
    foreach x $xs want {-0.15 -0.12 -0.09 -0.06 -0.03 0 0.03 0.06 0.09 0.12 0.15} {
        expect_near $x $want 1e-12
    }
    set expected {9.642857142857 3.857142857143 -0.642857142857 -3.857142857143 -5.785714285714
        -6.428571428571 -5.785714285714 -3.857142857143 -0.642857142857 3.857142857143 9.642857142857}
    foreach got [plots::residuals $xs $ys] want $expected {
        expect_near $got $want 1e-6
    }
}

case plots.residuals_asymmetric {
    # Fit 1.2 x - 0.2, full scale 4.6 at the one peak, residuals 0.2 0 -0.2 -0.4 0.4
    set got [plots::residuals {0 1 2 3 4} {0 1 2 3 5}]
    foreach value $got want {4.347826086957 0 -4.347826086957 -8.695652173913 8.695652173913} {
        expect_near $value $want 1e-9
    }
    set worst [tcl::mathfunc::max {*}[lmap value $got {expr {abs($value)}}]]
    expect_near $worst [dahcorr::nonlinearity_pct {0 1 2 3 4} {0 1 2 3 5}] 1e-12
}

case plots.residuals_bad_input {
    expect_error {plots::residuals {0 1} {0 1}} "*at least 3*"
    expect_error {plots::residuals {-1 0 1} {0 0 0}} "*full scale is zero*"
    expect_error {plots::residuals {-1 0 x} {0 1 2}} "*not a number*"
}

# linearity
case plots.linearity_files {
    expect_error {plots::linearity [file join tests cases plots_linearity_garbled.txt]} \
        "*plots_linearity_garbled.txt line 5*not a number*"
    expect_error {plots::linearity [file join tests cases plots_none.txt]} "*plots_none.txt is missing*"
    set dir [scratch]
    set lines [split [string trim [case_file plots_linearity.txt]] \n]
    write_file [file join $dir short.txt] [join [lrange $lines 1 end] \n]\n
    expect_error {plots::linearity [file join $dir short.txt]} "*10 levels, at least 11*"
    write_file [file join $dir twice.txt] [join [linsert $lines 0 [lindex $lines 3]] \n]\n
    expect_error {plots::linearity [file join $dir twice.txt]} "*repeats the level 0.15 V*"
    write_file [file join $dir empty.txt] ""
    expect_error {plots::linearity [file join $dir empty.txt]} "*empty*"
}

# histogram and mean_sigma
case plots.histogram {
    expect_equal [plots::histogram {2 -1 2 0 5}] {-1 1 0 1 1 0 2 2 3 0 4 0 5 1}
    expect_equal [plots::histogram {-3}] {-3 1}
    expect_equal [plots::histogram {+1 -1 1}] {-1 1 0 0 1 2}
    expect_error {plots::histogram {}} "*no codes*"
    expect_error {plots::histogram {1 2.5}} "*not an integer*"
    expect_error {plots::histogram {1 x}} "*not an integer*"
}

case plots.mean_sigma {
    # Sum of squares 32 over 7, not over 8
    lassign [plots::mean_sigma {2 4 4 4 5 5 7 9}] mean sigma
    expect_near $mean 5 1e-12
    expect_near $sigma 2.138089935299 1e-9
    lassign [plots::mean_sigma {-3 -1}] mean sigma
    expect_near $mean -2 1e-12
    expect_near $sigma 1.414213562373 1e-9
    expect_error {plots::mean_sigma {4}} "*at least 2*"
    expect_error {plots::mean_sigma {4 x}} "*not a number*"
}

# offsets
case plots.offsets {
    set dir [file join [fake_run] spec offset]
    set codes [plots::offsets $dir 30]
    expect_equal [llength $codes] 30
    expect_equal [lrange $codes 0 7] {-2 -1 0 1 2 3 -3 -2}
    lassign [plots::mean_sigma $codes] mean
    expect_near $mean [expr {-3.0 / 30}] 1e-12

    write_file [file join $dir tt_sample_4 post.log] "offset_lsb = 1.5\n"
    expect_error {plots::offsets $dir 30} "*tt_sample_4*not a code*"
    write_file [file join $dir tt_sample_4 post.log] "offset_lsb = --\n"
    expect_error {plots::offsets $dir 30} "*tt_sample_4*not a number*"
    write_file [file join $dir tt_sample_4 post.log] "offset: failed\n"
    expect_error {plots::offsets $dir 30} "*tt_sample_4/post.log has no offset_lsb*"
    write_file [file join $dir tt_sample_4 post.log] "offset_lsb = 1\noffset_lsb = 2\n"
    expect_error {plots::offsets $dir 30} "*offset_lsb is given twice*"
    file delete [file join $dir tt_sample_4 post.log]
    expect_error {plots::offsets $dir 30} "*tt_sample_4/post.log is missing*"
    file delete -force [file join $dir tt_sample_4]
    expect_error {plots::offsets $dir 30} "*tt_sample_1 to tt_sample_30 expected*"
    file mkdir [file join $dir tt_sample_4] [file join $dir tt_sample_31]
    expect_error {plots::offsets $dir 30} "*tt_sample_1 to tt_sample_30 expected*"
}

# noise_curves
case plots.noise_curves {
    # 20 us window: |sinc| is 2 / pi at 25 kHz and zero at 50 kHz
    set rows [plots::noise_curves {1 10 2.5e4 5e4} {4e-6 2e-6 1e-6 1e-6} 0.5 20e-6]
    expect_equal [llength $rows] 4
    foreach row $rows want {
        {1 8e-6 7.99999999474e-6} {10 4e-6 3.99999973681e-6}
        {2.5e4 2e-6 1.27323954474e-6} {5e4 2e-6 0}
    } {
        lassign $row f input weighted
        lassign $want f_want input_want weighted_want
        expect_near $f $f_want 1e-12
        expect_near $input $input_want 1e-12
        expect_near $weighted $weighted_want 1e-9
    }
    expect_near [lindex $rows 3 2] 0 1e-20
}

case plots.noise_curves_steps {
    # Two steps: the middle point is the geometric mean in frequency and in density
    set rows [plots::noise_curves {1e3 4e3} {1e-6 4e-6} 1 20e-6 2]
    expect_equal [llength $rows] 3
    foreach row $rows want {
        {1e3 1e-6 9.993421562398e-7} {2e3 2e-6 1.994740365545e-6} {4e3 4e-6 3.958022483925e-6}
    } {
        foreach got $row value $want {
            expect_near $got $value 1e-9
        }
    }
}

case plots.noise_curves_bad_input {
    expect_error {plots::noise_curves {1 2 3} {1e-6 1e-6} 1 20e-6} "*3 frequencies against 2*"
    expect_error {plots::noise_curves {1 3 2} {1e-6 1e-6 1e-6} 1 20e-6} "*out of order*"
    expect_error {plots::noise_curves {0 1 2} {1e-6 1e-6 1e-6} 1 20e-6} "*out of order*"
    expect_error {plots::noise_curves {1 2 3} {1e-6 -1e-6 1e-6} 1 20e-6} "*out of order*"
    expect_error {plots::noise_curves {1 2 3} {1e-6 1e-6 1e-6} 0 20e-6} "*gain 0 is not positive*"
    expect_error {plots::noise_curves {1 2 3} {1e-6 1e-6 1e-6} 1 -1} "*not positive*"
    expect_error {plots::noise_curves {1 2 3} {1e-6 nan 1e-6} 1 20e-6} "*not a number*"
}

# noise
case plots.noise_files {
    set dir [file join [fake_run] spec noise tt]
    lassign [plots::noise $dir] freqs density gain
    expect_equal [llength $freqs] 6
    expect_near [lindex $freqs 4] 2.5e4 1e-12
    expect_near [lindex $density 0] 4e-6 1e-12
    expect_near $gain 0.5 1e-12

    write_file [file join $dir command.log] "noise_uv = 252.8\n"
    expect_error {plots::noise $dir} "*command.log has no gain*"
    write_file [file join $dir command.log] "gain = -0.5\n"
    expect_error {plots::noise $dir} "*gain -0.5 is not positive*"
    write_file [file join $dir command.log] "gain = 0.5V\n"
    expect_error {plots::noise $dir} "*not a number*"
    file delete [file join $dir command.log]
    expect_error {plots::noise $dir} "*command.log is missing*"
    write_file [file join $dir onoise.txt] "1 2e-6\n10 2e-6 3\n"
    expect_error {plots::noise $dir} "*onoise.txt line 2: 3 fields, 2 expected*"
}

# model_parameters
case plots.model_parameters {
    set path [file join tests cases plots_model_command.log]
    set parameters [plots::model_parameters $path]
    expect_equal [llength [dict keys $parameters]] 19
    expect_near [dict get $parameters KAPPA_X] 0.7908428116 1e-12
    expect_near [dict get $parameters I_OFFSET] -2.37012e-11 1e-12
    expect_near [dict get $parameters C_WINDOW] 2.50892827e-11 1e-12
    expect_near [dict get $parameters CMP_NOISE] 0.0001443167209 1e-12
    expect_equal [dict get $parameters TEMP_C] 27
    expect_equal [dict get $parameters IBIAS] 5e-7
    expect_equal [dict exists $parameters FS_ERROR_PCT] 0

    set dir [scratch]
    set text [case_file plots_model_command.log]
    write_file [file join $dir missing.log] [regsub -line {^c_window = .*$} $text ""]
    expect_error {plots::model_parameters [file join $dir missing.log]} "*has no c_window*"
    write_file [file join $dir garbled.log] [regsub -line {^kappa_y = .*$} $text "kappa_y = 0.7o"]
    expect_error {plots::model_parameters [file join $dir garbled.log]} "*kappa_y*not a number*"
    expect_error {plots::model_parameters [file join $dir none.log]} "*none.log is missing*"
}

# transfer_stimulus
case plots.transfer_stimulus {
    set lines [split [string trim [plots::transfer_stimulus {0.15 0.6} {0.25 -1} 2]] \n]
    expect_equal [llength $lines] 12
    expect_equal [lindex $lines 0] "r0_0 -1 0 0 -0.150000 0.037500"
    expect_equal [lindex $lines 1] "r0_1 0 0 0 0.000000 0.037500"
    expect_equal [lindex $lines 2] "r0_2 1 0 0 0.150000 0.037500"
    expect_equal [lindex $lines 3] "r0_0 1 0 0 -0.150000 -0.150000"
    expect_equal [lindex $lines 5] "r0_2 -1 0 0 0.150000 -0.150000"
    expect_equal [lindex $lines 8] "r1_2 1 1 0 0.600000 0.150000"
    expect_equal [lindex $lines 11] "r1_2 -1 1 0 0.600000 -0.600000"
}

# netlist
case plots.netlist {
    set run [fake_run]
    set extracted [glob -directory [file join $run spec noise] *]
    expect_equal [plots::netlist $extracted] \
        "transistors, Gilbert core from its extracted layout, other blocks from their schematics"
    set dir [file join $run spec noise tt]
    write_file [file join $dir cells.spice] [cells ""]
    expect_error {plots::netlist $extracted} "*extracted in some*"
    expect_equal [plots::netlist [list $dir]] "transistors, every block from its schematic"
    write_file [file join $dir cells.spice] "* tail\n.subckt tail a\n.ends\n"
    expect_error {plots::netlist [list $dir]} "*has no gilbert_core*"
    file delete [file join $dir cells.spice]
    expect_error {plots::netlist [list $dir]} "*cells.spice is missing*"
}

# quote
case plots.quote {
    expect_equal [plots::quote {run "a\b"}] {"run \"a\\b\""}
    expect_equal [plots::quote one two] {"one\ntwo"}
}

# The whole script stops before it writes
case plots.script_stops {
    set result [run_script [file join tools plots.tcl]]
    expect_equal [dict get $result status] 2
    expect_stop [file join [scratch] none] "*none is not a folder*"

    set run [fake_run]
    expect_stop $run "*spec/model/tt/command.log is missing*"

    set run [fake_run]
    file delete -force [file join $run spec linearity fast_hot]
    expect_stop $run "*linearity/fast_hot/linearity.txt is missing*"

    set run [fake_run]
    write_file [file join $run spec noise slow_cold command.log] "gain = abc\n"
    expect_stop $run "*noise/slow_cold/command.log: gain \"abc\" is not a number*"

    set run [fake_run]
    file delete -force [file join $run spec offset tt_sample_17]
    expect_stop $run "*tt_sample_1 to tt_sample_30 expected*"
}
