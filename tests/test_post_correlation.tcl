# Correlation post script

case correlation.committed_codes {
    # 117 / 231 and 3 / 231
    expect_figures correlation [list codes.txt [case_file correlation_codes.txt]] [list \
        sine_ratio [expr {117.0 / 231}] 1e-5 \
        quad_ratio [expr {3.0 / 231}] 1e-5]
}

case correlation.negative_dc_product {
    # DC full scale with X*Y < 0 reads -240; the in-phase sine reads +120
    set text [lines [frame_line quad 0 10] [frame_line sin 1 120] [frame_line dc -1 -240]]
    expect_figures correlation [list codes.txt $text] {
        sine_ratio 0.5 1e-5
        quad_ratio 0.0416667 1e-5
    }
}

case correlation.wrong_sine_sign {
    # A sine read with the wrong sign gives a negative ratio
    set text [lines [frame_line dc 1 200] [frame_line sin 1 -100] [frame_line quad 0 -2]]
    expect_figures correlation [list codes.txt $text] {
        sine_ratio -0.5 1e-5
        quad_ratio 0.01 1e-5
    }
}

case correlation.missing_label {
    set dc [frame_line dc 1 230]
    set sin [frame_line sin 1 115]
    set quad [frame_line quad 0 4]
    expect_failure correlation [list codes.txt [lines $dc $sin]] "*no quad frame*"
    expect_failure correlation [list codes.txt [lines $sin $quad]] "*no dc frame*"
    expect_failure correlation [list codes.txt [lines $dc $quad]] "*no sin frame*"
}

case correlation.repeated_label {
    set dc [frame_line dc 1 230]
    set sin [frame_line sin 1 115]
    set quad [frame_line quad 0 4]
    expect_failure correlation [list codes.txt [lines $dc $sin $quad $dc]] "*line 4*dc repeated*"
}

case correlation.unknown_label {
    set text [lines [frame_line dc 1 230] [frame_line sin 1 115] \
        [frame_line quad 0 4] [frame_line cos 1 115]]
    expect_failure correlation [list codes.txt $text] "*unknown label cos*"
}

case correlation.zero_dc {
    set text [lines [frame_line dc 1 0] [frame_line sin 1 115] [frame_line quad 0 4]]
    expect_failure correlation [list codes.txt $text] "*dc code is 0*"
}

case correlation.dc_sign_zero {
    set text [lines [frame_line dc 0 230] [frame_line sin 1 115] [frame_line quad 0 4]]
    expect_failure correlation [list codes.txt $text] "*dc frame has sign 0*"
}

case correlation.missing_file {
    expect_failure correlation {} "*codes.txt is missing*"
}

case correlation.garbled_line {
    set text [lines [frame_line dc 1 230] [frame_line sin 1 115] \
        [set_field [frame_line quad 0 4] 2 1,2]]
    expect_failure correlation [list codes.txt $text] "*line 3*not a number*"
}

case correlation.bit_at_mid_supply {
    set text [lines [frame_line dc 1 230] [set_field [frame_line sin 1 115] 10 0.55] \
        [frame_line quad 0 4]]
    expect_failure correlation [list codes.txt $text] "*line 2*b3*neither*"
}

case correlation.valid_low {
    set text [lines [frame_line dc 1 230] [frame_line sin 1 115] \
        [set_field [frame_line quad 0 4] 3 0.0]]
    expect_failure correlation [list codes.txt $text] "*line 3*valid is low*"
}
