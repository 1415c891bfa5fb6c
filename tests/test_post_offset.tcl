# Offset post script

case offset.committed_code {
    expect_figures offset [list codes.txt [case_file offset_codes.txt]] {
        offset_lsb -7 0
    }
}

case offset.positive_code {
    expect_figures offset [list codes.txt [frame_line zero 0 12]\n] {
        offset_lsb 12 0
    }
}

case offset.extreme_codes {
    expect_figures offset [list codes.txt [frame_line zero 0 -512]\n] {
        offset_lsb -512 0
    }
    expect_figures offset [list codes.txt [frame_line zero 0 511]\n] {
        offset_lsb 511 0
    }
}

case offset.two_lines {
    set line [frame_line zero 0 3]
    expect_failure offset [list codes.txt $line\n$line\n] "*2 frames, one expected*"
}

case offset.missing_file {
    expect_failure offset {} "*codes.txt is missing*"
    expect_failure offset {} "*SIGNOFF_DIR is not set*" 0
}

case offset.empty_file {
    expect_failure offset {codes.txt ""} "*empty*"
}

case offset.garbled_line {
    set line [frame_line zero 0 3]
    expect_failure offset [list codes.txt [set_field $line 9 --]\n] "*line 1*not a number*"
    expect_failure offset [list codes.txt [string range $line 0 end-12]\n] "*line 1*fields*"
}

case offset.bit_at_mid_supply {
    expect_failure offset [list codes.txt [set_field [frame_line zero 0 3] 8 0.6]\n] "*b5*neither*"
}

case offset.valid_low {
    expect_failure offset [list codes.txt [set_field [frame_line zero 0 3] 3 0]\n] "*valid is low*"
}
