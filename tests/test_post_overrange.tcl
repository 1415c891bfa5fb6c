# Over-range post script

proc over_frames {zero full_in over after {sign 1}} {
    # Four frames in bench order, the over-range frame of the opposite sign
    return [lines \
        [frame_line zero 0 $zero] \
        [frame_line full_in $sign $full_in] \
        [frame_line over [expr {-$sign}] $over] \
        [frame_line full_after $sign $after]]
}

proc plain_over {} {
    return [over_frames 2 302 -450 301]
}

case overrange.committed_codes {
    # A tt run of the bench
    expect_codes overrange [case_file overrange_codes.txt] {
        zero_lsb 1
        overrange_margin_lsb 195
        recovery_lsb 0
        code_full_in 288
        code_over -483
        code_full_after 288
    }
}

case overrange.plain {
    expect_codes overrange [over_frames 2 302 -450 301] {
        zero_lsb 2
        overrange_margin_lsb 148
        recovery_lsb 1
        code_full_in 302
        code_over -450
        code_full_after 301
    }
}

case overrange.zero_negative {
    expect_codes overrange [over_frames -4 302 -450 301] {
        zero_lsb -4
        overrange_margin_lsb 148
        recovery_lsb 1
        code_full_in 302
        code_over -450
        code_full_after 301
    }
}

case overrange.clipped_at_negative_end {
    expect_codes overrange [over_frames 0 302 -512 302] {
        zero_lsb 0
        overrange_margin_lsb 210
        recovery_lsb 0
        code_full_in 302
        code_over -512
        code_full_after 302
    }
}

case overrange.smaller_magnitude {
    # Compressed below the in-range full scale
    expect_codes overrange [over_frames 0 302 -250 301] {
        zero_lsb 0
        overrange_margin_lsb -52
        recovery_lsb 1
        code_full_in 302
        code_over -250
        code_full_after 301
    }
}

case overrange.wrong_sign {
    # An over-range product of sign -1 read as a positive code
    expect_codes overrange [over_frames 0 302 450 301] {
        zero_lsb 0
        overrange_margin_lsb -752
        recovery_lsb 1
        code_full_in 302
        code_over 450
        code_full_after 301
    }
}

case overrange.negative_products {
    # In-range frames of sign -1, over-range frame of sign +1
    expect_codes overrange [over_frames 1 -302 480 -297 -1] {
        zero_lsb 1
        overrange_margin_lsb 178
        recovery_lsb 5
        code_full_in -302
        code_over 480
        code_full_after -297
    }
}

case overrange.in_range_read_with_wrong_sign {
    # The reference is the in-range magnitude, not the signed code
    expect_codes overrange [over_frames 0 -320 -400 -318] {
        zero_lsb 0
        overrange_margin_lsb 80
        recovery_lsb 2
        code_full_in -320
        code_over -400
        code_full_after -318
    }
}

case overrange.recovery_both_ways {
    expect_codes overrange [over_frames 0 302 -450 309] {
        zero_lsb 0
        overrange_margin_lsb 148
        recovery_lsb 7
        code_full_in 302
        code_over -450
        code_full_after 309
    }
    expect_codes overrange [over_frames 0 302 -450 293] {
        zero_lsb 0
        overrange_margin_lsb 148
        recovery_lsb 9
        code_full_in 302
        code_over -450
        code_full_after 293
    }
}

case overrange.frames_out_of_order {
    set text [lines \
        [frame_line full_after 1 303] [frame_line over -1 -468] \
        [frame_line full_in 1 305] [frame_line zero 0 -1]]
    expect_codes overrange $text {
        zero_lsb -1
        overrange_margin_lsb 163
        recovery_lsb 2
        code_full_in 305
        code_over -468
        code_full_after 303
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
    set all [split [string trim [over_frames 2 302 -450 301]] \n]
    foreach label {zero full_in over full_after} index {0 1 2 3} {
        set text [lines {*}[lreplace $all $index $index]]
        expect_failure overrange [list codes.txt $text] "*no $label frame*"
    }
}

case overrange.repeated_frame {
    set text [over_frames 2 302 -450 301][frame_line over -1 -451]\n
    expect_failure overrange [list codes.txt $text] "*line 5*over repeated*"
}

case overrange.unknown_label {
    set text [over_frames 2 302 -450 301][frame_line full_first 1 300]\n
    expect_failure overrange [list codes.txt $text] "*line 5*unknown label full_first*"
}

case overrange.garbled_line {
    set all [split [string trim [over_frames 2 302 -450 301]] \n]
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
    expect_failure overrange [list codes.txt [edited_lines [plain_over] 3 13 0.6]] "*line 4*b0*neither*"
}

case overrange.valid_low {
    foreach index {0 2} {
        expect_failure overrange [list codes.txt [edited_lines [plain_over] $index 3 0.001]] \
            "*line [expr {$index + 1}]*valid is low*"
    }
}

case overrange.signs {
    expect_failure overrange [list codes.txt [edited_lines [plain_over] 0 1 1]] "*line 1*zero frame has sign 1, 0 expected*"
    expect_failure overrange [list codes.txt [edited_lines [plain_over] 2 1 0]] "*line 3*over frame has sign 0*"
    expect_failure overrange [list codes.txt [edited_lines [plain_over] 3 1 -1]] "*line 4*full_after*another sign*"
    expect_failure overrange [list codes.txt [edited_lines [plain_over] 2 1 1]] "*line 3*over frame has the sign of full_in*"
}
