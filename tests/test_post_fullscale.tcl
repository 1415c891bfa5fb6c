# Full-scale post script

proc clean_trials {} {
    return [trial_lines 1 200.3][trial_lines 2 -150.6]
}

proc run_files {files {start 1000.25} {end 1090.25}} {
    # Nine frames in 90 s, and the clean trials unless files brings its own
    return [concat [list settle.txt [clean_trials]] $files \
        [list clock_start.txt $start\n clock_end.txt $end\n]]
}

proc expect_codes {files expected} {
    # expected: the codes' figures, to which those of the clean trials are added
    expect_figures fullscale [run_files $files] [concat $expected {
        settle_top_lsb 0 1e-9
        settle_top_frame 1 0
        settle_top_trial 49 0
        settle_preamp_lsb 0 1e-9
        settle_preamp_frame 1 0
        settle_preamp_trial 52 0
        settle_preamp_strobes 12 0
        settle_preamp_all_lsb 0 1e-9
        lsb_mv 0.5 1e-9
        preamp_gain 5 1e-9
    }]
}

case fullscale.committed_codes {
    # Signed codes 226 to 235, largest repeat step 2 (np_lo, pn_hi, nn_hi)
    expect_codes [list codes.txt [case_file fullscale_codes.txt]] {
        fs_min_lsb 226 0
        fs_max_lsb 235 0
        repeat_lsb 2 0
        frames 16 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.extremes_first {
    set text [lines \
        [frame_line pp 1 130] [frame_line pp 1 131] \
        [frame_line pn -1 -410] [frame_line pn -1 -409] \
        [frame_line nn 1 250] [frame_line nn 1 251]]
    expect_codes [list codes.txt $text] {
        fs_min_lsb 130 0
        fs_max_lsb 410 0
        repeat_lsb 1 0
        frames 6 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.extremes_last {
    set text [lines \
        [frame_line nn 1 250] [frame_line nn 1 251] \
        [frame_line pn -1 -409] [frame_line pn -1 -410] \
        [frame_line pp 1 131] [frame_line pp 1 130]]
    expect_codes [list codes.txt $text] {
        fs_min_lsb 130 0
        fs_max_lsb 410 0
        repeat_lsb 1 0
        frames 6 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.wrong_sign_reads_negative {
    # A product of sign -1 read as a positive code
    set text [lines \
        [frame_line pp 1 230] [frame_line pp 1 231] \
        [frame_line pn -1 229] [frame_line pn -1 228]]
    expect_codes [list codes.txt $text] {
        fs_min_lsb -229 0
        fs_max_lsb 231 0
        repeat_lsb 1 0
        frames 4 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.repeat_worst_first {
    set text [lines \
        [frame_line pp 1 230] [frame_line pp 1 239] \
        [frame_line nn 1 231] [frame_line nn 1 233] \
        [frame_line pn -1 -228] [frame_line pn -1 -227]]
    expect_codes [list codes.txt $text] {
        fs_min_lsb 227 0
        fs_max_lsb 239 0
        repeat_lsb 9 0
        frames 6 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.repeat_worst_last {
    # Negative codes, so the step is taken on the code, not its magnitude
    set text [lines \
        [frame_line pp 1 230] [frame_line pp 1 232] \
        [frame_line nn 1 231] [frame_line nn 1 233] \
        [frame_line pn -1 -221] [frame_line pn -1 -228]]
    expect_codes [list codes.txt $text] {
        fs_min_lsb 221 0
        fs_max_lsb 233 0
        repeat_lsb 7 0
        frames 6 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.repeat_across_other_labels {
    # Frames of one label need not be adjacent
    set text [lines \
        [frame_line pp 1 230] [frame_line pn -1 -228] \
        [frame_line pp 1 235] [frame_line pn -1 -229]]
    expect_codes [list codes.txt $text] {
        fs_min_lsb 228 0
        fs_max_lsb 235 0
        repeat_lsb 5 0
        frames 4 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.low_supply {
    # 1.08 V: a 0.9 V bit is high here and would be between the levels on 1.32 V
    set text [lines \
        [set_field [frame_line pp 1 200 1.08] 3 0.9] [frame_line pp 1 201 1.08]]
    expect_codes [list codes.txt $text] {
        fs_min_lsb 200 0
        fs_max_lsb 201 0
        repeat_lsb 1 0
        frames 2 0
        seconds_per_frame 10.0 0
    }
}

case fullscale.committed_trials {
    # The slow_cold trials: worst top plate and small-signal preamp at k = 53 of frame 1.
    # The worst of all 80 strobes is at k = 49, where 100 mV limits the preamp.
    expect_figures fullscale [run_files [list codes.txt [case_file fullscale_codes.txt] \
            settle.txt [case_file fullscale_settle.txt]]] {
        fs_min_lsb 226 0
        fs_max_lsb 235 0
        repeat_lsb 2 0
        frames 16 0
        seconds_per_frame 10.0 0
        settle_top_lsb 0.2245174404 1e-9
        settle_top_frame 1 0
        settle_top_trial 53 0
        settle_preamp_lsb 0.2869673884 1e-9
        settle_preamp_frame 1 0
        settle_preamp_trial 53 0
        settle_preamp_strobes 56 0
        settle_preamp_all_lsb 0.2947637033 1e-9
        lsb_mv 0.4810316731 1e-9
        preamp_gain 7.919420521 1e-9
    }
}

case fullscale.known_settling {
    set trials [trial_lines 1 200.3 {50 0 0.7 51 -0.15 0.05}][trial_lines 2 -150.6 {54 0.1 -0.42}]
    expect_figures fullscale [run_files [list codes.txt [case_file fullscale_codes.txt] \
            settle.txt $trials]] {
        fs_min_lsb 226 0
        fs_max_lsb 235 0
        repeat_lsb 2 0
        frames 16 0
        seconds_per_frame 10.0 0
        settle_top_lsb 0.15 1e-9
        settle_top_frame 1 0
        settle_top_trial 51 0
        settle_preamp_lsb 0.42 1e-9
        settle_preamp_frame 2 0
        settle_preamp_trial 54 0
        settle_preamp_strobes 12 0
        settle_preamp_all_lsb 0.7 1e-9
        lsb_mv 0.5 1e-9
        preamp_gain 5 1e-9
    }
}

case fullscale.trials_missing {
    set codes [lines [frame_line pp 1 230] [frame_line pp 1 231]]
    expect_failure fullscale [list codes.txt $codes clock_start.txt 1000\n clock_end.txt 1090\n] \
        "*settle.txt is missing*"
}

case fullscale.trials_garbled {
    set codes [lines [frame_line pp 1 230] [frame_line pp 1 231]]
    set trials [clean_trials]
    set line [lindex [split $trials \n] 12]
    set garbled [join [lreplace [split $trials \n] 12 12 [set_field $line 4 0.8x]] \n]
    expect_failure fullscale [run_files [list codes.txt $codes settle.txt $garbled]] \
        "*settle.txt line 13*not a number*"
    set short [join [lrange [split $trials \n] 0 18] \n]\n
    expect_failure fullscale [run_files [list codes.txt $codes settle.txt $short]] \
        "*ends after 9 trials of frame 2*"
}

case fullscale.no_linear_trial {
    # The hold 50 mV low puts every settled input beyond the linear range
    set codes [lines [frame_line pp 1 230] [frame_line pp 1 231]]
    set lines {}
    foreach line [split [string trimright [clean_trials] \n] \n] {
        lappend lines [set_field $line 3 [expr {[lindex $line 3] + 0.05}]]
    }
    expect_failure fullscale [run_files [list codes.txt $codes settle.txt [join $lines \n]\n]] \
        "*0 trials settle*preamp*"
}

case fullscale.missing_file {
    expect_failure fullscale {} "*codes.txt is missing*"
}

case fullscale.no_signoff_dir {
    expect_failure fullscale {} "*SIGNOFF_DIR is not set*" 0
}

case fullscale.empty_file {
    expect_failure fullscale {codes.txt ""} "*empty*"
    expect_failure fullscale [list codes.txt \n\n] "*empty*"
}

case fullscale.garbled_line {
    set good [frame_line pp 1 230]
    expect_failure fullscale [list codes.txt [lines $good [set_field $good 7 1.19x]]] "*line 2*not a number*"
    expect_failure fullscale [list codes.txt [lines $good [string range $good 0 40]]] "*line 2*fields*"
    expect_failure fullscale [list codes.txt [lines $good "$good 0.0"]] "*line 2*fields*"
    expect_failure fullscale [list codes.txt [lines $good [set_field $good 0 1pp]]] "*line 2*label*"
    expect_failure fullscale [list codes.txt [lines $good [set_field $good 1 2]]] "*line 2*sign*"
    expect_failure fullscale [list codes.txt [lines $good [set_field $good 2 0]]] "*line 2*supply*"
}

case fullscale.bit_at_mid_supply {
    set good [frame_line pp 1 230]
    expect_failure fullscale [list codes.txt [lines $good [set_field $good 13 0.6]]] "*line 2*b0*neither*"
    expect_failure fullscale [list codes.txt [lines [set_field $good 4 0.6] $good]] "*line 1*b9*neither*"
}

case fullscale.valid_low {
    set good [frame_line pp 1 230]
    expect_failure fullscale [list codes.txt [lines $good [set_field $good 3 0.001]]] "*line 2*valid is low*"
    expect_failure fullscale [list codes.txt [lines $good [set_field $good 3 0.6]]] "*line 2*valid*neither*"
}

case fullscale.sign_zero {
    expect_failure fullscale [list codes.txt [lines \
        [frame_line pp 1 230] [frame_line pp 1 231] [frame_line zero 0 3]]] "*line 3*sign 0*"
}

case fullscale.no_repeat {
    expect_failure fullscale [list codes.txt [lines \
        [frame_line pp 1 230] [frame_line pn -1 -231]]] "*no label twice*"
}

case fullscale.label_changes_sign {
    expect_failure fullscale [list codes.txt [lines \
        [frame_line pp 1 230] [frame_line pp -1 -231]]] "*line 2*changes sign*"
}

case fullscale.clock_missing {
    set codes [lines [frame_line pp 1 230] [frame_line pp 1 231]]
    set trials [clean_trials]
    expect_failure fullscale [list codes.txt $codes settle.txt $trials clock_start.txt 1000\n] \
        "*clock_end.txt is missing*"
    expect_failure fullscale [list codes.txt $codes settle.txt $trials clock_end.txt 1000\n] \
        "*clock_start.txt is missing*"
}

case fullscale.clock_garbled {
    set codes [lines [frame_line pp 1 230] [frame_line pp 1 231]]
    expect_failure fullscale [run_files [list codes.txt $codes] 1000.2.5] "*start time*"
    expect_failure fullscale [run_files [list codes.txt $codes] 1000 ""] "*empty*"
}

case fullscale.clock_reversed {
    set codes [lines [frame_line pp 1 230] [frame_line pp 1 231]]
    expect_failure fullscale [run_files [list codes.txt $codes] 1090 1000] "*ends before it starts*"
}
