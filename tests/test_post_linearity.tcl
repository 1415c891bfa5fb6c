# Linearity post script

proc tanh_levels {count {offset 0}} {
    # Q = 1e-11 tanh(0.43) tanh(0.43 x / 0.15) C over the low range
    set text ""
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {-0.15 + 0.3 * $k / ($count - 1)}]
        set value [expr {1e-11 * tanh(0.43) * tanh(0.43 * $x / 0.15) + $offset}]
        append text [format "%.6e %.9e\n" $x $value]
    }
    return $text
}

case linearity.committed_levels {
    # The same sum on the file's numbers in 40-digit arithmetic (mpmath)
    expect_figures linearity [list linearity.txt [case_file linearity.txt]] {
        nl_pct 1.67504696659905 1e-6
        fs_value 1.67084100456364e-12 1e-6
    }
}

case linearity.level_order {
    set rows [split [string trim [case_file linearity.txt]] \n]
    set text [join [lreverse $rows] \n]\n
    expect_figures linearity [list linearity.txt $text] {
        nl_pct 1.67504696659905 1e-6
        fs_value 1.67084100456364e-12 1e-6
    }
}

case linearity.more_levels {
    # 21 levels: the worst point moves inside the range. Reference: mpmath on the
    # unrounded levels.
    expect_figures linearity [list linearity.txt [tanh_levels 21]] {
        nl_pct 1.98000050993614 1e-6
        fs_value 1.6760392178373e-12 1e-6
    }
}

case linearity.too_few_levels {
    expect_failure linearity [list linearity.txt [tanh_levels 10]] "*10 levels*"
}

case linearity.repeated_level {
    set text [tanh_levels 11]
    append text [lindex [split $text \n] 0]\n
    expect_failure linearity [list linearity.txt $text] "*repeats the level*"
}

case linearity.missing_file {
    expect_failure linearity {} "*linearity.txt is missing*"
    expect_failure linearity {} "*SIGNOFF_DIR is not set*" 0
}

case linearity.empty_file {
    expect_failure linearity {linearity.txt ""} "*empty*"
}

case linearity.garbled_line {
    set rows [split [string trim [tanh_levels 11]] \n]
    set bad [lreplace $rows 4 4 "-3.0e-02 -3.3e-13x"]
    expect_failure linearity [list linearity.txt [join $bad \n]\n] "*line 5*not a number*"
    set bad [lreplace $rows 4 4 "-3.0e-02 -3.3e-13 0"]
    expect_failure linearity [list linearity.txt [join $bad \n]\n] "*line 5*3 fields*"
    set bad [lreplace $rows 10 10 "1.5e-01"]
    expect_failure linearity [list linearity.txt [join $bad \n]\n] "*line 11*1 fields*"
}

case linearity.zero_output {
    set text ""
    for {set k 0} {$k < 11} {incr k} {
        append text "[expr {-0.15 + 0.03 * $k}] 0\n"
    }
    expect_failure linearity [list linearity.txt $text] "*full scale is zero*"
}
