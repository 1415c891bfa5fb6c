# CDAC array weight post script

source [file join $root tcl model.tcl]

proc weights_log {errors {unit 16.0} {kit 16.0} {top 40.0}} {
    # The deck's lines for bits of 2^k + e_k units of the given size, e_k from errors (bit and
    # LSB pairs), with the kit's unit and the top plate's capacitance to avss
    set text "Circuit: dahcorr CDAC array\n"
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set error [expr {[dict exists $errors $bit] ? [dict get $errors $bit] : 0.0}]
        append text [format "c%d_ff = %.10e\nbot%d_other_ff = %.10e\n" $bit \
            [expr {(2 ** $bit + $error) * $unit}] $bit 1.5]
    }
    append text [format "top_avss_ff = %.10e\nunit_ff = %.10e\n" $top $kit]
    return $text
}

proc outside_figures {errors unit} {
    # Figure, value and tolerance triples of each bit's outside capacitance
    set triples {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set error [expr {[dict exists $errors $bit] ? [dict get $errors $bit] : 0.0}]
        lappend triples outside${bit}_ff [expr {$error * $unit}] 1e-9
    }
    return $triples
}

case cdac_weights.schematic_array {
    # ngspice on ip/cdac_array.spice at tt: every bit of whole kit units
    expect_figures cdac_weights [list run.log [case_file cdac_weights_schematic.log]] [list \
        unit_mean_ff 16.863 1e-9 dnl_carry_max_lsb 0 1e-9 dnl_carry_bit 1 0 inl_max_lsb 0 1e-9 \
        top_avss_outside_ff 0 1e-9 {*}[outside_figures {} 16.863]]
}

case cdac_weights.ideal_larger_units {
    # Array units 0.2 fF larger than the kit's: no carry error, each bit 2^k 0.2 fF outside
    set triples [list unit_mean_ff 16.2 1e-9 dnl_carry_max_lsb 0 1e-9 dnl_carry_bit 1 0 \
        inl_max_lsb 0 1e-9 top_avss_outside_ff 24.0 1e-9]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend triples outside${bit}_ff [expr {0.2 * 2 ** $bit}] 1e-9
    }
    expect_figures cdac_weights [list run.log [weights_log {} 16.2]] $triples
}

case cdac_weights.unit_moved_to_bit_8 {
    # ngspice on the array with one unit of bit 9 on bot8: 511 units against 512 below, so the
    # 512 carry is 2 LSB short, the 256 carry 1 LSB long, and codes with bit 8 alone 1 LSB high
    expect_figures cdac_weights [list run.log [case_file cdac_weights_moved.log]] [list \
        unit_mean_ff 16.863 1e-9 dnl_carry_max_lsb -2 1e-9 dnl_carry_bit 9 0 inl_max_lsb 1 1e-9 \
        top_avss_outside_ff 0 1e-9 {*}[outside_figures {9 -1 8 1} 16.863]]
}

case cdac_weights.worst_carry_both_orders {
    # Carries of +0.5 and -1.0 LSB at bits 1 and 2 with -0.4 at bit 9, then the other way round
    set errors {1 0.5 2 -0.5 8 0.2 9 -0.2}
    expect_figures cdac_weights [list run.log [weights_log $errors]] [list \
        unit_mean_ff 16 1e-9 dnl_carry_max_lsb -1.0 1e-9 dnl_carry_bit 2 0 inl_max_lsb 0.7 1e-9 \
        top_avss_outside_ff 24 1e-9 {*}[outside_figures $errors 16.0]]
    set errors {1 0.2 2 -0.2 8 0.5 9 -0.5}
    expect_figures cdac_weights [list run.log [weights_log $errors]] [list \
        unit_mean_ff 16 1e-9 dnl_carry_max_lsb -1.0 1e-9 dnl_carry_bit 9 0 inl_max_lsb 0.7 1e-9 \
        top_avss_outside_ff 24 1e-9 {*}[outside_figures $errors 16.0]]
}

case cdac_weights.worst_carry_positive {
    # +1.0 LSB at the 4 carry beside -0.5 at the 2 carry
    set errors {1 -0.5 2 0.5 8 -0.2 9 0.2}
    expect_figures cdac_weights [list run.log [weights_log $errors]] [list \
        unit_mean_ff 16 1e-9 dnl_carry_max_lsb 1.0 1e-9 dnl_carry_bit 2 0 inl_max_lsb 0.7 1e-9 \
        top_avss_outside_ff 24 1e-9 {*}[outside_figures $errors 16.0]]
}

case cdac_weights.inl_off_the_carries {
    # Bits 3 and 6 long, bit 9 short: the worst code holds bits 3 and 6, 0.4 LSB, and the
    # carries are +0.25 at bit 3, -0.25 at bits 4 and 5, +0.15 - 0.25 at bit 6, -0.4 at bits
    # 7 and 8 and -0.4 - 0.4 at bit 9
    set errors {3 0.25 6 0.15 9 -0.4}
    expect_figures cdac_weights [list run.log [weights_log $errors 10.0 10.0 12.5]] [list \
        unit_mean_ff 10 1e-9 dnl_carry_max_lsb -0.8 1e-9 dnl_carry_bit 9 0 inl_max_lsb 0.4 1e-9 \
        top_avss_outside_ff 2.5 1e-9 {*}[outside_figures $errors 10.0]]
    set errors {3 -0.25 6 -0.15 9 0.4}
    expect_figures cdac_weights [list run.log [weights_log $errors 10.0 10.0 12.5]] [list \
        unit_mean_ff 10 1e-9 dnl_carry_max_lsb 0.8 1e-9 dnl_carry_bit 9 0 inl_max_lsb 0.4 1e-9 \
        top_avss_outside_ff 2.5 1e-9 {*}[outside_figures $errors 10.0]]
}

case cdac_weights.missing_value {
    foreach name {c5_ff c9_ff c0_ff unit_ff top_avss_ff} {
        set text [regsub -line "^$name = .*$" [weights_log {}] ""]
        expect_failure cdac_weights [list run.log $text] "*no value of $name*"
    }
}

case cdac_weights.garbled_value {
    set log [weights_log {}]
    foreach {bad pattern} {
        "c5_ff = 5.12e+02x" "*c5_ff*not a number*"
        "c5_ff = nan" "*c5_ff*not a number*"
        "c5_ff = " "*c5_ff*not a number*"
        "c5_ff = 5.12e+02 5.12e+02" "*c5_ff*not a number*"
        "c5_ff = -5.12e+02" "*c5_ff*not positive*"
        "c5_ff = 0" "*c5_ff*not positive*"
    } {
        set text [regsub -line {^c5_ff = .*$} $log $bad]
        expect_failure cdac_weights [list run.log $text] $pattern
    }
    expect_failure cdac_weights [list run.log "$log[lindex [split $log \n] 1]\n"] \
        "*c9_ff is printed 2 times*"
}

case cdac_weights.missing_log {
    expect_failure cdac_weights {} "*run.log is missing*"
    expect_failure cdac_weights {} "*SIGNOFF_DIR is not set*" 0
    expect_failure cdac_weights {run.log ""} "*no value of*"
}

# Weights for the model
case bit_weights.known_array {
    set weights [dahcorr::bit_weights {16 33 64 128 256 512 1024 2048 4096 8191}]
    expect_near [lindex $weights 0] [expr {16 * 1023.0 / 16368}] 1e-12
    expect_near [lindex $weights 9] [expr {8191 * 1023.0 / 16368}] 1e-12
    expect_near [tcl::mathop::+ {*}$weights] 1023 1e-12
    expect_error {dahcorr::bit_weights {1 2 4 8 16 32 64 128 256}} "*9 bit capacitances*"
    expect_error {dahcorr::bit_weights {1 2 4 8 16 32 64 128 256 x}} "*not a number*"
}

case weight_errors.lengths {
    expect_error {dahcorr::weight_errors {1 2 4 8 16 32 64 128 256 512 1}} "*11 bit weights*"
    expect_error {dahcorr::weight_errors {}} "*0 bit weights*"
}
