# Chopped-pair post script

proc unpaired {{level 0.001} {supply 1.2}} {
    return "frame1 $supply $level\n"
}

proc pairs {injection pos neg {pos_sign 1} {neg_sign -1}} {
    return [lines [frame_line x_only 0 $injection] [frame_line pos $pos_sign $pos] \
        [frame_line neg $neg_sign $neg]]
}

proc edited_pairs {index field value} {
    # The pairs 1, 280 and -276 with one field of one line replaced
    set all [split [string trim [pairs 1 280 -276]] \n]
    return [lines {*}[lreplace $all $index $index [set_field [lindex $all $index] $field $value]]]
}

case chop.committed_codes {
    # A tt run: X alone reads 0, ++ reads 279 and +- reads -279
    expect_figures chop [list codes.txt [case_file chop_codes.txt] \
        unpaired.txt [case_file chop_unpaired.txt]] {
        injection_lsb 0 0
        fs_min_lsb 279 0
        fs_max_lsb 279 0
        sum_lsb 0 0
        code_pos 279 0
        code_neg -279 0
    }
}

case chop.positive_greater {
    expect_figures chop [list codes.txt [pairs 1 280 -276] unpaired.txt [unpaired]] {
        injection_lsb 1 0
        fs_min_lsb 276 0
        fs_max_lsb 280 0
        sum_lsb 4 0
        code_pos 280 0
        code_neg -276 0
    }
}

case chop.negative_greater {
    expect_figures chop [list codes.txt [pairs -2 250 -263] unpaired.txt [unpaired]] {
        injection_lsb -2 0
        fs_min_lsb 250 0
        fs_max_lsb 263 0
        sum_lsb -13 0
        code_pos 250 0
        code_neg -263 0
    }
}

case chop.wrong_sign {
    # The +- pair read positive: its magnitude with the product's sign is negative
    expect_figures chop [list codes.txt [pairs 0 280 271] unpaired.txt [unpaired]] {
        injection_lsb 0 0
        fs_min_lsb -271 0
        fs_max_lsb 280 0
        sum_lsb 551 0
        code_pos 280 0
        code_neg 271 0
    }
}

case chop.signs_exchanged {
    # Labels name the pairs, the signs come from the bench's inputs
    expect_figures chop [list codes.txt [pairs 0 -260 255 -1 1] unpaired.txt [unpaired]] {
        injection_lsb 0 0
        fs_min_lsb 255 0
        fs_max_lsb 260 0
        sum_lsb -5 0
        code_pos -260 0
        code_neg 255 0
    }
}

case chop.extreme_codes {
    expect_figures chop [list codes.txt [pairs 511 511 -512] unpaired.txt [unpaired]] {
        injection_lsb 511 0
        fs_min_lsb 511 0
        fs_max_lsb 512 0
        sum_lsb -1 0
        code_pos 511 0
        code_neg -512 0
    }
}

case chop.unpaired_valid_high {
    expect_failure chop [list codes.txt [pairs 1 280 -276] unpaired.txt [unpaired 1.199]] \
        "*valid is high in frame1*settling frame*"
}

case chop.unpaired_garbled {
    set codes [pairs 1 280 -276]
    expect_failure chop [list codes.txt $codes unpaired.txt [unpaired 0.6]] "*unpaired.txt line 1*neither*"
    expect_failure chop [list codes.txt $codes unpaired.txt [unpaired 0.001 0]] "*line 1*supply*"
    expect_failure chop [list codes.txt $codes unpaired.txt "frame1 1.2\n"] "*line 1*2 fields, 3*"
    expect_failure chop [list codes.txt $codes unpaired.txt [unpaired][unpaired]] "*2 lines, one*"
    expect_failure chop [list codes.txt $codes unpaired.txt ""] "*unpaired.txt is empty*"
    expect_failure chop [list codes.txt $codes] "*unpaired.txt is missing*"
}

case chop.missing_file {
    expect_failure chop [list unpaired.txt [unpaired]] "*codes.txt is missing*"
    expect_failure chop {} "*SIGNOFF_DIR is not set*" 0
}

case chop.missing_frame {
    set all [split [string trim [pairs 1 280 -276]] \n]
    foreach label {x_only pos neg} index {0 1 2} {
        set text [lines {*}[lreplace $all $index $index]]
        expect_failure chop [list codes.txt $text unpaired.txt [unpaired]] "*no $label frame*"
    }
}

case chop.repeated_and_unknown {
    set text [pairs 1 280 -276][frame_line pos 1 281]\n
    expect_failure chop [list codes.txt $text unpaired.txt [unpaired]] "*line 4*pos repeated*"
    set text [pairs 1 280 -276][frame_line mixed 1 2]\n
    expect_failure chop [list codes.txt $text unpaired.txt [unpaired]] "*line 4*unknown label mixed*"
}

case chop.signs {
    set codes [edited_pairs 0 1 1]
    expect_failure chop [list codes.txt $codes unpaired.txt [unpaired]] "*line 1*x_only*sign 1, 0 expected*"
    set codes [edited_pairs 2 1 0]
    expect_failure chop [list codes.txt $codes unpaired.txt [unpaired]] "*line 3*neg frame has sign 0*"
    set codes [edited_pairs 2 1 1]
    expect_failure chop [list codes.txt $codes unpaired.txt [unpaired]] "*same sign 1*"
}

case chop.garbled_line {
    expect_failure chop [list codes.txt [edited_pairs 1 9 x] unpaired.txt [unpaired]] \
        "*line 2*not a number*"
    expect_failure chop [list codes.txt [edited_pairs 2 3 0.001] unpaired.txt [unpaired]] \
        "*line 3*valid is low*"
    expect_failure chop [list codes.txt [edited_pairs 0 13 0.6] unpaired.txt [unpaired]] \
        "*line 1*b0*neither*"
}
