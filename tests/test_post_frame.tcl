# One-conversion post script

case frame.positive_code {
    expect_figures frame [list codes.txt [frame_line demo 1 151]\n] {
        code 151 0
    }
}

case frame.negative_code {
    expect_figures frame [list codes.txt [frame_line demo 1 -152]\n] {
        code -152 0
    }
}

case frame.two_lines {
    set line [frame_line demo 1 151]
    expect_failure frame [list codes.txt $line\n$line\n] "*2 frames, one expected*"
}

case frame.missing_file {
    expect_failure frame {} "*codes.txt is missing*"
}

case frame.garbled_line {
    set line [frame_line demo 1 151]
    expect_failure frame [list codes.txt [set_field $line 5 0.6]\n] "*line 1*b8*neither*"
}
