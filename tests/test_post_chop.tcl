# Chopped-pair post script

set chop_labels {pos_first pos neg_first neg mixed x_only}

proc chop_frames {codes {signs {1 1 -1 -1 0 0}}} {
    # Six frames in bench order, codes and signs in the order of the labels
    global chop_labels
    set all {}
    foreach label $chop_labels code $codes sign $signs {
        lappend all [frame_line $label $sign $code]
    }
    return [lines {*}$all]
}

proc plain_chop {} {
    return [chop_frames {279 281 -275 -276 2 1}]
}

case chop.committed_codes {
    # A tt run of the bench
    expect_codes chop [case_file chop_codes.txt] {
        injection_lsb 0
        fs_min_lsb 287
        fs_max_lsb 287
        sum_lsb 0
        code_pos_first 288
        code_pos 287
        code_neg_first -286
        code_neg -287
        code_mixed -143
    }
}

case chop.positive_greater {
    expect_codes chop [plain_chop] {
        injection_lsb 1
        fs_min_lsb 276
        fs_max_lsb 281
        sum_lsb 5
        code_pos_first 279
        code_pos 281
        code_neg_first -275
        code_neg -276
        code_mixed 2
    }
}

case chop.negative_greater {
    # The least and greatest magnitudes taken from the other pair
    expect_codes chop [chop_frames {251 250 -262 -263 -2 -1}] {
        injection_lsb -1
        fs_min_lsb 250
        fs_max_lsb 263
        sum_lsb -13
        code_pos_first 251
        code_pos 250
        code_neg_first -262
        code_neg -263
        code_mixed -2
    }
}

case chop.wrong_sign {
    # The +- pair read positive: its magnitude with the product's sign is negative
    expect_codes chop [chop_frames {280 280 -277 271 0 0}] {
        injection_lsb 0
        fs_min_lsb -271
        fs_max_lsb 280
        sum_lsb 551
        code_pos_first 280
        code_pos 280
        code_neg_first -277
        code_neg 271
        code_mixed 0
    }
}

case chop.signs_exchanged {
    # Labels name the pairs, the signs come from the bench's inputs
    expect_codes chop [chop_frames {-258 -260 256 255 4 -1} {-1 -1 1 1 0 0}] {
        injection_lsb -1
        fs_min_lsb 255
        fs_max_lsb 260
        sum_lsb -5
        code_pos_first -258
        code_pos -260
        code_neg_first 256
        code_neg 255
        code_mixed 4
    }
}

case chop.extreme_codes {
    expect_codes chop [chop_frames {511 511 -512 -512 511 511}] {
        injection_lsb 511
        fs_min_lsb 511
        fs_max_lsb 512
        sum_lsb -1
        code_pos_first 511
        code_pos 511
        code_neg_first -512
        code_neg -512
        code_mixed 511
    }
}

case chop.frames_out_of_order {
    set all [split [string trim [plain_chop]] \n]
    set figures [printed_figures chop [run_post chop [list codes.txt [lines {*}[lreverse $all]]]]]
    expect_near [dict get $figures fs_min_lsb] 276 0
    expect_near [dict get $figures fs_max_lsb] 281 0
    expect_near [dict get $figures injection_lsb] 1 0
}

case chop.missing_file {
    expect_failure chop {} "*codes.txt is missing*"
    expect_failure chop {} "*SIGNOFF_DIR is not set*" 0
}

case chop.empty_file {
    expect_failure chop {codes.txt ""} "*empty*"
}

case chop.missing_frame {
    global chop_labels
    set all [split [string trim [plain_chop]] \n]
    set index 0
    foreach label $chop_labels {
        set text [lines {*}[lreplace $all $index $index]]
        expect_failure chop [list codes.txt $text] "*no $label frame*"
        incr index
    }
}

case chop.repeated_and_unknown {
    expect_failure chop [list codes.txt [plain_chop][frame_line pos 1 281]\n] "*line 7*pos repeated*"
    expect_failure chop [list codes.txt [plain_chop][frame_line zero 0 1]\n] "*line 7*unknown label zero*"
}

case chop.signs {
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 5 1 1]] "*line 6*x_only*sign 1, 0 expected*"
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 4 1 -1]] "*line 5*mixed*sign -1, 0 expected*"
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 3 1 0]] "*line 4*neg frame has sign 0*"
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 1 1 -1]] "*line 2*pos frame has another sign than pos_first*"
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 3 1 1]] "*line 4*neg frame has another sign than neg_first*"
    set text [chop_frames {279 281 275 276 2 1} {1 1 1 1 0 0}]
    expect_failure chop [list codes.txt $text] "*same sign 1*"
}

case chop.garbled_line {
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 1 9 x]] "*line 2*not a number*"
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 2 2 0]] "*line 3*supply*"
    set all [split [string trim [plain_chop]] \n]
    set short [lreplace $all 4 4 [string range [lindex $all 4] 0 40]]
    expect_failure chop [list codes.txt [lines {*}$short]] "*line 5*fields*"
}

case chop.bit_at_mid_supply {
    expect_failure chop [list codes.txt [edited_lines [plain_chop] 0 13 0.6]] "*line 1*b0*neither*"
}

case chop.valid_low {
    foreach index {1 5} {
        expect_failure chop [list codes.txt [edited_lines [plain_chop] $index 3 0.001]] \
            "*line [expr {$index + 1}]*valid is low*"
    }
}
