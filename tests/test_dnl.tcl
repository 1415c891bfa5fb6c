# Code density, ramp and weights of the DNL script

source [file join $root tools dnl.tcl]

proc ramp_codes {counts {shift 0}} {
    # Codes of a ramp: code c + shift repeated as often as counts gives for c = 0, 1, ...
    set codes {}
    set c $shift
    foreach count $counts {
        lappend codes {*}[lrepeat $count $c]
        incr c
    }
    return [lsort -integer $codes]
}

proc expect_list {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        fail "got {$actual}, expected {$expected}"
    }
    foreach a $actual e $expected {
        if {[catch {expect_near $a $e $tolerance} message]} {
            fail "got {$actual}, expected {$expected}: $message"
        }
    }
}

# code_density
case code_density.uniform {
    # End codes cut by the ramp are left out
    set density [dnl::code_density [ramp_codes {5 20 20 20 20 7}] 10]
    expect_equal [dict get $density codes] {1 2 3 4}
    expect_list [dict get $density dnl] {0 0 0 0} 1e-12
    expect_list [dict get $density inl] {0 0 0 0} 1e-12
    expect_near [dict get $density dnl_worst] 0 1e-12
    expect_equal [dict get $density missing] 0
}

case code_density.wide_code_first {
    # Code 3 is 45 frames, 6 is missing and 7 is 15, with a mean of 20 over codes 1 to 8
    set density [dnl::code_density [ramp_codes {3 20 20 45 20 20 0 15 20 9}] 10]
    expect_list [dict get $density dnl] {0 0 1.25 0 0 -1 -0.25 0} 1e-12
    expect_list [dict get $density inl] {0 0 0 1.25 1.25 1.25 0.25 0} 1e-12
    expect_near [dict get $density dnl_worst] 1.25 1e-12
    expect_equal [dict get $density dnl_code] 3
    expect_near [dict get $density inl_worst] 1.25 1e-12
    expect_equal [dict get $density inl_code] 4
    expect_equal [dict get $density missing] 1
}

case code_density.wide_code_last {
    # The same errors the other way round, at negative codes
    set density [dnl::code_density [ramp_codes {3 20 20 0 20 20 45 15 20 9} -300] 10]
    expect_equal [lindex [dict get $density codes] 0] -299
    expect_list [dict get $density dnl] {0 0 -1 0 0 1.25 -0.25 0} 1e-12
    expect_list [dict get $density inl] {0 0 0 -1 -1 -1 0.25 0} 1e-12
    expect_near [dict get $density dnl_worst] 1.25 1e-12
    expect_equal [dict get $density dnl_code] -294
    expect_near [dict get $density inl_worst] -1 1e-12
    expect_equal [dict get $density inl_code] -296
    expect_equal [dict get $density missing] 1
}

case code_density.order_of_the_frames {
    # A histogram does not depend on the order of the frames
    set codes [ramp_codes {3 20 20 45 20 20 0 15 20 9}]
    set shuffled [lsort -command {apply {{a b} {expr {($a * 7919) % 13 - ($b * 7919) % 13}}}} $codes]
    expect_equal [dnl::code_density $shuffled 10] [dnl::code_density $codes 10]
}

case code_density.too_coarse_or_garbled {
    expect_error {dnl::code_density [ramp_codes {3 9 9 9 9 2}] 10} "*9.0 frames a code*"
    expect_error {dnl::code_density [ramp_codes {3 20 2}] 10} "*at least two inner codes*"
    expect_error {dnl::code_density {} 10} "*no codes*"
    expect_error {dnl::code_density {1 2 2.5 3 4} 1} "*2.5*not an integer*"
}

# difference
case difference.worst_of_the_common_codes {
    set reference [dict create codes {1 2 3 4} dnl {0.1 0.1 0.1 0.1}]
    set density [dict create codes {2 3 4 5} dnl {0.2 -0.05 0.35 -2}]
    expect_near [dnl::difference $density $reference dnl] 0.25 1e-12
    set density [dict create codes {2 3 4 5} dnl {0.35 -0.3 0.2 -2}]
    expect_near [dnl::difference $density $reference dnl] -0.4 1e-12
    set density [dict create codes {7 8} dnl {0 0}]
    expect_error {dnl::difference $density $reference dnl} "*no code in common*"
}

# ramp
case ramp.ends_and_zero {
    set lines [split [string trim [dnl::ramp 0.15 0 4]] \n]
    expect_equal [llength $lines] 5
    expect_equal [lindex $lines 0] "r0_0 -1 0 0 -0.150000000 0.150000000"
    expect_equal [lindex $lines 2] "r0_2 0 0 0 0.000000000 0.150000000"
    expect_equal [lindex $lines 3] "r0_3 1 0 0 0.075000000 0.150000000"
    expect_equal [lindex [split [string trim [dnl::ramp 0.6 1 4]] \n] end] \
        "r1_4 1 1 0 0.600000000 0.600000000"
}

# corner_weights
case corner_weights.from_a_run {
    set run [scratch]
    write_file [file join $run spec cdac_weights tt run.log] [case_file cdac_weights_moved.log]
    set weights [dnl::corner_weights $run cdac_weights tt]
    expect_near [lindex $weights 9] 511 1e-9
    expect_near [lindex $weights 8] 257 1e-9
    expect_near [lindex $weights 0] 1 1e-9
    expect_equal [dnl::weight_parameters {1 2 3}] {WEIGHT_0 1 WEIGHT_1 2 WEIGHT_2 3}
}

case corner_weights.missing_and_garbled {
    set run [scratch]
    write_file [file join $run spec weights tt run.log] [case_file cdac_weights_moved.log]
    expect_error {dnl::corner_weights $run cdac_weights tt} "*run.log is missing (benches under spec: weights)*"
    set log [regsub -line {^c3_ff = .*$} [case_file cdac_weights_moved.log] "c3_ff = 1.3e+02x"]
    write_file [file join $run spec weights slow_cold run.log] $log
    expect_error {dnl::corner_weights $run weights slow_cold} "*slow_cold*c3_ff*not a number*"
}

case dnl_script.usage {
    expect_error {exec tclsh [file join $root tools dnl.tcl] --runs x} "*usage*"
    expect_error {exec tclsh [file join $root tools dnl.tcl] --run} "*usage*"
    expect_error {exec tclsh [file join $root tools dnl.tcl] --run [file join [scratch] none]} \
        "*is not a folder*"
}
