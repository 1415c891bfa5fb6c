# Over-range post script

proc frames {first second over after {sign 1}} {
    # Four frames in bench order, the over-range frame of the opposite sign
    return [lines \
        [frame_line full_first $sign $first] \
        [frame_line full_second $sign $second] \
        [frame_line over [expr {-$sign}] $over] \
        [frame_line full_after $sign $after]]
}

proc edited_frames {index field value} {
    # The frames 300, 302, -450 and 301 with one field of one line replaced
    set all [split [string trim [frames 300 302 -450 301]] \n]
    return [lines {*}[lreplace $all $index $index [set_field [lindex $all $index] $field $value]]]
}

case overrange.committed_codes {
    # Over-range magnitude 468 against full scale 305
    expect_figures overrange [list codes.txt [case_file overrange_codes.txt]] {
        overrange_margin_lsb 163 0
        recovery_lsb 2 0
        code_first 301 0
        code_in 305 0
        code_over -468 0
        code_after 303 0
    }
}

case overrange.first_frame_greater {
    expect_figures overrange [list codes.txt [frames 310 300 -400 301]] {
        overrange_margin_lsb 90 0
        recovery_lsb 1 0
        code_first 310 0
        code_in 300 0
        code_over -400 0
        code_after 301 0
    }
}

case overrange.second_frame_greater {
    expect_figures overrange [list codes.txt [frames 300 310 -400 311]] {
        overrange_margin_lsb 90 0
        recovery_lsb 1 0
        code_first 300 0
        code_in 310 0
        code_over -400 0
        code_after 311 0
    }
}

case overrange.clipped_at_negative_end {
    expect_figures overrange [list codes.txt [frames 300 302 -512 302]] {
        overrange_margin_lsb 210 0
        recovery_lsb 0 0
        code_first 300 0
        code_in 302 0
        code_over -512 0
        code_after 302 0
    }
}

case overrange.smaller_magnitude {
    # Compressed below the in-range full scale
    expect_figures overrange [list codes.txt [frames 300 302 -250 301]] {
        overrange_margin_lsb -52 0
        recovery_lsb 1 0
        code_first 300 0
        code_in 302 0
        code_over -250 0
        code_after 301 0
    }
}

case overrange.wrong_sign {
    # An over-range product of sign -1 read as a positive code
    expect_figures overrange [list codes.txt [frames 300 302 450 301]] {
        overrange_margin_lsb -752 0
        recovery_lsb 1 0
        code_first 300 0
        code_in 302 0
        code_over 450 0
        code_after 301 0
    }
}

case overrange.negative_products {
    # In-range frames of sign -1, over-range frame of sign +1
    expect_figures overrange [list codes.txt [frames -300 -302 480 -297 -1]] {
        overrange_margin_lsb 178 0
        recovery_lsb 5 0
        code_first -300 0
        code_in -302 0
        code_over 480 0
        code_after -297 0
    }
}

case overrange.in_range_read_with_wrong_sign {
    # The reference is the greater magnitude, not the greater signed code
    expect_figures overrange [list codes.txt [frames -320 300 -400 301]] {
        overrange_margin_lsb 80 0
        recovery_lsb 1 0
        code_first -320 0
        code_in 300 0
        code_over -400 0
        code_after 301 0
    }
}

case overrange.recovery_above {
    expect_figures overrange [list codes.txt [frames 300 302 -450 309]] {
        overrange_margin_lsb 148 0
        recovery_lsb 7 0
        code_first 300 0
        code_in 302 0
        code_over -450 0
        code_after 309 0
    }
}

case overrange.recovery_below {
    # Frame 1 is not the reference, so 302 - 296 and not 300 - 296
    expect_figures overrange [list codes.txt [frames 300 302 -450 296]] {
        overrange_margin_lsb 148 0
        recovery_lsb 6 0
        code_first 300 0
        code_in 302 0
        code_over -450 0
        code_after 296 0
    }
}

case overrange.frames_out_of_order {
    set text [lines \
        [frame_line full_after 1 303] [frame_line over -1 -468] \
        [frame_line full_second 1 305] [frame_line full_first 1 301]]
    expect_figures overrange [list codes.txt $text] {
        overrange_margin_lsb 163 0
        recovery_lsb 2 0
        code_first 301 0
        code_in 305 0
        code_over -468 0
        code_after 303 0
    }
}

case overrange.missing_file {
    expect_failure overrange {} "*codes.txt is missing*"
    expect_failure overrange {} "*SIGNOFF_DIR is not set*" 0
}

case overrange.empty_file {
    expect_failure overrange {codes.txt ""} "*empty*"
}

case overrange.missing_frame {
    set all [split [string trim [frames 300 302 -450 301]] \n]
    foreach label {full_first full_second over full_after} index {0 1 2 3} {
        set text [lines {*}[lreplace $all $index $index]]
        expect_failure overrange [list codes.txt $text] "*no $label frame*"
    }
}

case overrange.repeated_frame {
    set text [frames 300 302 -450 301][frame_line over -1 -451]\n
    expect_failure overrange [list codes.txt $text] "*line 5*over repeated*"
}

case overrange.unknown_label {
    set text [frames 300 302 -450 301][frame_line extra 1 300]\n
    expect_failure overrange [list codes.txt $text] "*line 5*unknown label extra*"
}

case overrange.garbled_line {
    set all [split [string trim [frames 300 302 -450 301]] \n]
    set good [lindex $all 2]
    set head [lrange $all 0 1]
    set tail [lindex $all 3]
    expect_failure overrange [list codes.txt [lines {*}$head [set_field $good 7 1.19x] $tail]] \
        "*line 3*not a number*"
    expect_failure overrange [list codes.txt [lines {*}$head [string range $good 0 40] $tail]] \
        "*line 3*fields*"
    expect_failure overrange [list codes.txt [lines {*}$head "$good 0.0" $tail]] "*line 3*fields*"
    expect_failure overrange [list codes.txt [lines {*}$head [set_field $good 1 2] $tail]] \
        "*line 3*sign*"
    expect_failure overrange [list codes.txt [lines {*}$head [set_field $good 2 0] $tail]] \
        "*line 3*supply*"
}

case overrange.bit_at_mid_supply {
    expect_failure overrange [list codes.txt [edited_frames 3 13 0.6]] "*line 4*b0*neither*"
}

case overrange.valid_low {
    foreach index {0 2} {
        expect_failure overrange [list codes.txt [edited_frames $index 3 0.001]] \
            "*line [expr {$index + 1}]*valid is low*"
    }
}

case overrange.sign_zero {
    expect_failure overrange [list codes.txt [edited_frames 2 1 0]] "*line 3*over frame has sign 0*"
}

case overrange.in_range_sign_differs {
    expect_failure overrange [list codes.txt [edited_frames 3 1 -1]] "*line 4*full_after*another sign*"
    expect_failure overrange [list codes.txt [edited_frames 1 1 -1]] "*line 2*full_second*another sign*"
}
