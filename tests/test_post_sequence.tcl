# Sequence post script

set sequence_labels {zero full_in pos over full_after neg_first neg mixed x_only}

proc sequence {codes {signs {0 1 1 -1 1 -1 -1 0 0}}} {
    # Nine frames in bench order, codes and signs in the order of the labels
    global sequence_labels
    set all {}
    foreach label $sequence_labels code $codes sign $signs {
        lappend all [frame_line $label $sign $code]
    }
    return [lines {*}$all]
}

proc plain {} {
    return [sequence {2 280 281 -450 279 -277 -276 1 0}]
}

proc edited_sequence {index field value} {
    # The plain sequence with one field of one line replaced
    set all [split [string trim [plain]] \n]
    return [lines {*}[lreplace $all $index $index [set_field [lindex $all $index] $field $value]]]
}

proc expect_sequence {text expected} {
    # expected: the figures as name and value pairs, each exact
    set triples {}
    foreach {figure value} $expected {
        lappend triples $figure $value 0
    }
    expect_figures sequence [list codes.txt $text] $triples
}

case sequence.committed_codes {
    # A tt run of the bench
    expect_sequence [case_file sequence_codes.txt] {
        zero_lsb 1
        overrange_margin_lsb 195
        recovery_lsb 0
        injection_lsb 0
        fs_min_lsb 287
        fs_max_lsb 287
        sum_lsb 0
        code_full_in 288
        code_over -483
        code_full_after 288
        code_pos 287
        code_neg_first -286
        code_neg -287
        code_mixed -143
    }
}

case sequence.plain {
    expect_sequence [plain] {
        zero_lsb 2
        overrange_margin_lsb 170
        recovery_lsb 1
        injection_lsb 0
        fs_min_lsb 276
        fs_max_lsb 281
        sum_lsb 5
        code_full_in 280
        code_over -450
        code_full_after 279
        code_pos 281
        code_neg_first -277
        code_neg -276
        code_mixed 1
    }
}

case sequence.chopped_negative_greater {
    # The least and greatest magnitudes taken from the other pair
    expect_sequence [sequence {-3 250 250 -400 252 -262 -263 -2 -1}] {
        zero_lsb -3
        overrange_margin_lsb 150
        recovery_lsb 2
        injection_lsb -1
        fs_min_lsb 250
        fs_max_lsb 263
        sum_lsb -13
        code_full_in 250
        code_over -400
        code_full_after 252
        code_pos 250
        code_neg_first -262
        code_neg -263
        code_mixed -2
    }
}

case sequence.chopped_wrong_sign {
    # The +- pair read positive: its magnitude with the product's sign is negative
    expect_sequence [sequence {0 280 280 -450 280 -277 271 0 0}] {
        zero_lsb 0
        overrange_margin_lsb 170
        recovery_lsb 0
        injection_lsb 0
        fs_min_lsb -271
        fs_max_lsb 280
        sum_lsb 551
        code_full_in 280
        code_over -450
        code_full_after 280
        code_pos 280
        code_neg_first -277
        code_neg 271
        code_mixed 0
    }
}

case sequence.signs_exchanged {
    # Every product negated: the signs come from the bench's inputs, not from the labels
    expect_sequence [sequence {-1 -300 -260 480 -297 255 255 4 -1} {0 -1 -1 1 -1 1 1 0 0}] {
        zero_lsb -1
        overrange_margin_lsb 180
        recovery_lsb 3
        injection_lsb -1
        fs_min_lsb 255
        fs_max_lsb 260
        sum_lsb -5
        code_full_in -300
        code_over 480
        code_full_after -297
        code_pos -260
        code_neg_first 255
        code_neg 255
        code_mixed 4
    }
}

case sequence.extreme_codes {
    expect_sequence [sequence {-512 511 511 -512 511 -512 -512 511 511}] {
        zero_lsb -512
        overrange_margin_lsb 1
        recovery_lsb 0
        injection_lsb 511
        fs_min_lsb 511
        fs_max_lsb 512
        sum_lsb -1
        code_full_in 511
        code_over -512
        code_full_after 511
        code_pos 511
        code_neg_first -512
        code_neg -512
        code_mixed 511
    }
}

case sequence.over_range_compressed {
    # Below the in-range full scale, and read with the wrong sign
    set figures [printed_figures sequence [run_post sequence \
        [list codes.txt [sequence {0 302 300 -250 301 -280 -280 0 0}]]]]
    expect_near [dict get $figures overrange_margin_lsb] -52 0
    set figures [printed_figures sequence [run_post sequence \
        [list codes.txt [sequence {0 302 300 450 301 -280 -280 0 0}]]]]
    expect_near [dict get $figures overrange_margin_lsb] -752 0
}

case sequence.in_range_read_with_wrong_sign {
    # The reference is the in-range frame's magnitude, so a wrong sign cannot raise the margin
    set figures [printed_figures sequence [run_post sequence \
        [list codes.txt [sequence {0 -320 300 -400 -318 -280 -280 0 0}]]]]
    expect_near [dict get $figures overrange_margin_lsb] 80 0
    expect_near [dict get $figures recovery_lsb] 2 0
}

case sequence.recovery_both_ways {
    foreach after {309 293} step {7 9} {
        set figures [printed_figures sequence [run_post sequence \
            [list codes.txt [sequence [list 0 302 300 -450 $after -280 -280 0 0]]]]]
        expect_near [dict get $figures recovery_lsb] $step 0
    }
}

case sequence.frames_out_of_order {
    set all [split [string trim [plain]] \n]
    set figures [printed_figures sequence [run_post sequence [list codes.txt [lines {*}[lreverse $all]]]]]
    expect_near [dict get $figures overrange_margin_lsb] 170 0
    expect_near [dict get $figures fs_min_lsb] 276 0
    expect_near [dict get $figures zero_lsb] 2 0
}

case sequence.missing_file {
    expect_failure sequence {} "*codes.txt is missing*"
    expect_failure sequence {} "*SIGNOFF_DIR is not set*" 0
}

case sequence.empty_file {
    expect_failure sequence {codes.txt ""} "*empty*"
}

case sequence.missing_frame {
    global sequence_labels
    set all [split [string trim [plain]] \n]
    set index 0
    foreach label $sequence_labels {
        set text [lines {*}[lreplace $all $index $index]]
        expect_failure sequence [list codes.txt $text] "*no $label frame*"
        incr index
    }
}

case sequence.repeated_and_unknown {
    expect_failure sequence [list codes.txt [plain][frame_line over -1 -451]\n] "*line 10*over repeated*"
    expect_failure sequence [list codes.txt [plain][frame_line extra 1 300]\n] \
        "*line 10*unknown label extra*"
}

case sequence.signs {
    expect_failure sequence [list codes.txt [edited_sequence 0 1 1]] "*line 1*zero frame has sign 1, 0 expected*"
    expect_failure sequence [list codes.txt [edited_sequence 8 1 -1]] "*line 9*x_only*sign -1, 0 expected*"
    expect_failure sequence [list codes.txt [edited_sequence 1 1 0]] "*line 2*full_in frame has sign 0*"
    expect_failure sequence [list codes.txt [edited_sequence 2 1 -1]] "*line 3*pos frame has another sign*"
    expect_failure sequence [list codes.txt [edited_sequence 4 1 -1]] "*line 5*full_after*another sign*"
    expect_failure sequence [list codes.txt [edited_sequence 3 1 1]] "*line 4*over frame has the sign of full_in*"
    expect_failure sequence [list codes.txt [edited_sequence 6 1 1]] "*line 7*neg frame has the sign of full_in*"
}

case sequence.garbled_line {
    expect_failure sequence [list codes.txt [edited_sequence 1 9 x]] "*line 2*not a number*"
    expect_failure sequence [list codes.txt [edited_sequence 3 2 0]] "*line 4*supply*"
    set all [split [string trim [plain]] \n]
    set short [lreplace $all 4 4 [string range [lindex $all 4] 0 40]]
    expect_failure sequence [list codes.txt [lines {*}$short]] "*line 5*fields*"
}

case sequence.bit_at_mid_supply {
    expect_failure sequence [list codes.txt [edited_sequence 6 13 0.6]] "*line 7*b0*neither*"
}

case sequence.valid_low {
    foreach index {0 7} {
        expect_failure sequence [list codes.txt [edited_sequence $index 3 0.001]] \
            "*line [expr {$index + 1}]*valid is low*"
    }
}
