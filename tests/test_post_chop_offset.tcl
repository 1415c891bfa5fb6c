# Chopped-offset post script

case chop_offset.committed_codes {
    # The first mismatch sample at tt
    expect_figures chop_offset [list codes.txt [case_file chop_offset_codes.txt]] {
        offset_lsb -11 0
        normal_lsb 5 0
    }
}

case chop_offset.frames_either_order {
    set normal [frame_line normal 0 -14]
    set chopped [frame_line chopped 0 -2]
    foreach text [list [lines $normal $chopped] [lines $chopped $normal]] {
        expect_figures chop_offset [list codes.txt $text] {
            offset_lsb -2 0
            normal_lsb -14 0
        }
    }
}

case chop_offset.extreme_codes {
    set text [lines [frame_line normal 0 511] [frame_line chopped 0 -512]]
    expect_figures chop_offset [list codes.txt $text] {
        offset_lsb -512 0
        normal_lsb 511 0
    }
}

case chop_offset.missing_frame {
    expect_failure chop_offset [list codes.txt [lines [frame_line normal 0 4]]] "*no chopped frame*"
    expect_failure chop_offset [list codes.txt [lines [frame_line chopped 0 1]]] "*no normal frame*"
}

case chop_offset.repeated_and_unknown {
    set normal [frame_line normal 0 4]
    set chopped [frame_line chopped 0 1]
    expect_failure chop_offset [list codes.txt [lines $normal $chopped $chopped]] \
        "*line 3*chopped repeated*"
    expect_failure chop_offset [list codes.txt [lines $normal $chopped [frame_line swapped 0 1]]] \
        "*line 3*unknown label swapped*"
}

case chop_offset.missing_file {
    expect_failure chop_offset {} "*codes.txt is missing*"
    expect_failure chop_offset {codes.txt ""} "*empty*"
}

case chop_offset.garbled_line {
    set normal [frame_line normal 0 4]
    set chopped [frame_line chopped 0 1]
    expect_failure chop_offset [list codes.txt [lines $normal [set_field $chopped 3 0.001]]] \
        "*line 2*valid is low*"
    expect_failure chop_offset [list codes.txt [lines [set_field $normal 5 1e] $chopped]] \
        "*line 1*not a number*"
    expect_failure chop_offset [list codes.txt [lines $normal [string range $chopped 0 30]]] \
        "*line 2*fields*"
}
