# SAR settling at the strobes

proc trials_file {text} {
    return [write_file [file join [scratch] settle.txt] $text]
}

proc trials_of {text} {
    return [dahcorr::read_trials [trials_file $text]]
}

proc expect_settling {text expected {linear 0.01}} {
    # expected: key, value and relative tolerance triples
    set result [dahcorr::settling [trials_of $text] $linear]
    foreach {key value tolerance} $expected {
        if {[catch {expect_near [dict get $result $key] $value $tolerance} message]} {
            fail "$key: $message"
        }
    }
}

proc replace_line {text index line} {
    set lines [split [string trimright $text \n] \n]
    return [join [lreplace $lines $index $index $line] \n]\n
}

# read_trials
case read_trials.two_frames {
    set frames [trials_of [trial_lines 1 200.3][trial_lines 2 -150.6]]
    expect_equal [dict keys $frames] {1 2}
    expect_equal [llength [dict get $frames 2]] 10
    expect_equal [llength [lindex [dict get $frames 2] 9]] 5
    # frame 2 at k = 58: residue 0.4 LSB, top settled 0.5002 V
    expect_near [lindex [dict get $frames 2] 9 0] 0.5002 1e-12
}

case read_trials.garbled {
    set text [trial_lines 1 200.3]
    set line [lindex [split $text \n] 3]
    expect_error {trials_of [replace_line $text 3 [set_field $line 4 0.85x]]} "*line 4*not a number*"
    expect_error {trials_of [replace_line $text 3 [set_field $line 4 NaN]]} "*line 4*not a number*"
    expect_error {trials_of [replace_line $text 3 [join [lrange $line 0 end-1]]]} "*line 4*6 fields*"
    expect_error {trials_of [replace_line $text 3 "$line 0.5"]} "*line 4*8 fields*"
    expect_error {trials_of [replace_line $text 3 [set_field $line 0 1.0]]} "*line 4*not counts*"
    expect_error {trials_of [replace_line $text 3 [set_field $line 1 52.5]]} "*line 4*not counts*"
    expect_error {trials_of ""} "*empty*"
}

case read_trials.failed_meas {
    # A failed meas leaves the values of its trial out
    set text [trial_lines 1 200.3]
    expect_error {trials_of [replace_line $text 9 "1 58     "]} "*line 10*2 fields*"
}

case read_trials.order {
    set lines [split [string trimright [trial_lines 1 200.3] \n] \n]
    set swapped [join [concat [lrange $lines 0 1] [list [lindex $lines 3] [lindex $lines 2]] \
        [lrange $lines 4 end]] \n]\n
    expect_error {trials_of $swapped} "*line 3*clock 52, 51 expected*"
    set late [join [concat [lrange $lines 1 end] [list [lindex $lines 0]]] \n]\n
    expect_error {trials_of $late} "*line 1*clock 50, 49 expected*"
}

case read_trials.short_frame {
    set first [join [lrange [split [trial_lines 1 200.3] \n] 0 8] \n]\n
    set second [join [lrange [split [trial_lines 2 -150.6] \n] 0 8] \n]\n
    expect_error {trials_of $first[trial_lines 2 -150.6]} "*line 10*frame 2 before frame 1*"
    expect_error {trials_of [trial_lines 1 200.3]$second} "*ends after 9 trials of frame 2*"
}

case read_trials.frame_twice {
    expect_error {trials_of [trial_lines 1 200.3][trial_lines 2 -150.6][trial_lines 1 90.2]} \
        "*line 21*frame 1 again*"
}

# settling
# Small-signal trials, within 10 mV: k = 52 and 54 to 58 of frame 1 (from 200.3 LSB),
# k = 53 to 58 of frame 2 (from -150.6 LSB). 11.3 and 11.85 mV at k = 51 of frame 2 and
# k = 53 of frame 1 are limited, and would lower the gain.
case settling.clean {
    expect_settling [trial_lines 1 200.3][trial_lines 2 -150.6] {
        lsb 0.5e-3 1e-9
        gain 5 1e-9
        strobes 12 0
        top_lsb 0 1e-9
        top_frame 1 0
        top_clock 49 0
        preamp_lsb 0 1e-9
        preamp_frame 1 0
        preamp_clock 52 0
        preamp_all_lsb 0 1e-9
    }
}

case settling.known_errors {
    # The strobe errors must not move the LSB or the gain, which come from the settled
    # values. The preamp's 0.9 LSB at k = 49 is large-signal and counts only in the whole.
    set text [trial_lines 1 200.3 {49 0.05 0.9 52 0.3 -0.2 57 0 0.1}]
    append text [trial_lines 2 -150.6 {54 -0.12 0.45}]
    expect_settling $text {
        lsb 0.5e-3 1e-9
        gain 5 1e-9
        top_lsb 0.3 1e-9
        top_frame 1 0
        top_clock 52 0
        preamp_lsb 0.45 1e-9
        preamp_frame 2 0
        preamp_clock 54 0
        preamp_all_lsb 0.9 1e-9
    }
}

case settling.other_gain {
    # Gain 4: the preamp error is referred back by the measured gain
    set text [trial_lines 3 200.3 {55 0.05 -0.35} 4.0][trial_lines 4 -150.6 {} 4.0]
    expect_settling $text {
        gain 4 1e-9
        top_lsb 0.05 1e-9
        preamp_lsb 0.35 1e-9
        preamp_frame 3 0
        preamp_clock 55 0
        preamp_all_lsb 0.35 1e-9
    }
}

case settling.worst_first {
    set text [trial_lines 1 200.3 {49 0.4 0 52 0 -0.35}][trial_lines 2 -150.6 {58 -0.2 0.3}]
    expect_settling $text {
        top_lsb 0.4 1e-9
        top_frame 1 0
        top_clock 49 0
        preamp_lsb 0.35 1e-9
        preamp_frame 1 0
        preamp_clock 52 0
        preamp_all_lsb 0.35 1e-9
    }
}

case settling.worst_last {
    set text [trial_lines 1 200.3 {49 0.2 0 52 0 -0.3}][trial_lines 2 -150.6 {58 -0.4 0.35}]
    expect_settling $text {
        top_lsb 0.4 1e-9
        top_frame 2 0
        top_clock 58 0
        preamp_lsb 0.35 1e-9
        preamp_frame 2 0
        preamp_clock 58 0
        preamp_all_lsb 0.35 1e-9
    }
}

case settling.split_worst {
    # The two worsts at different strobes, each against a smaller one of the other kind.
    # k = 51 of frame 1 is large-signal, so its 0.6 LSB counts only in the whole.
    set text [trial_lines 1 200.3 {51 0.1 0.6 55 0 0.55 56 -0.25 0}]
    append text [trial_lines 2 -150.6 {53 0.5 -0.05}]
    expect_settling $text {
        top_lsb 0.5 1e-9
        top_frame 2 0
        top_clock 53 0
        preamp_lsb 0.55 1e-9
        preamp_frame 1 0
        preamp_clock 55 0
        preamp_all_lsb 0.6 1e-9
    }
}

case settling.linear_range {
    # Within 2 mV only 0.3 to 3.7 LSB count, k = 55 to 58 of each frame
    set text [trial_lines 1 200.3 {56 0 0.2}][trial_lines 2 -150.6 {54 0 0.45}]
    expect_settling $text {
        gain 5 1e-9
        strobes 8 0
        preamp_lsb 0.2 1e-9
        preamp_frame 1 0
        preamp_clock 56 0
        preamp_all_lsb 0.45 1e-9
    } 0.002
}

case settling.no_linear_trial {
    set frames [trials_of [trial_lines 1 200.3][trial_lines 2 -150.6]]
    expect_error {dahcorr::settling $frames 1e-4} "*0 trials*at least 3*"
    expect_error {dahcorr::settling $frames 1.6e-4} "*1 trials*at least 3*"
}

case settling.inverted_gain {
    # outp and outn swapped
    set frames [trials_of [trial_lines 1 200.3 {} -5.0][trial_lines 2 -150.6 {} -5.0]]
    expect_error {dahcorr::settling $frames} "*gain*not positive*"
}

case settling.step_off_weight {
    # Top plate 5 LSB high at k = 53, where the step is 32 LSB. The fit takes 240 of
    # 87381 LSB off the weighted steps, so the step reads 27 / (1 - 240 / 87381).
    set text [trial_lines 1 200.3]
    set line [lindex [split $text \n] 4]
    set text [replace_line $text 4 [set_field $line 2 [expr {[lindex $line 2] + 2.5e-3}]]]
    expect_error {dahcorr::settling [trials_of $text]} "*frame 1 clock 53*27.07 LSB, 32 expected*"
}

case settling.step_tolerance {
    # The 1 LSB step at k = 58 of frame 1 may be 0.55 LSB off
    set text [trial_lines 1 200.3][trial_lines 2 -150.6]
    set line [lindex [split $text \n] 9]
    set high [replace_line $text 9 [set_field $line 2 [expr {[lindex $line 2] + 0.2e-3}]]]
    expect_settling $high {
        lsb 0.5e-3 1e-4
    }
    set higher [replace_line $text 9 [set_field $line 2 [expr {[lindex $line 2] + 0.3e-3}]]]
    expect_error {dahcorr::settling [trials_of $higher]} "*frame 1 clock 58*1.60 LSB, 1 expected*"
}

case settling.flat_top {
    set lines {}
    for {set clock 49} {$clock <= 58} {incr clock} {
        lappend lines "1 $clock 0.5 0 0 0 0"
    }
    expect_error {dahcorr::settling [trials_of [join $lines \n]\n]} "*does not step*"
}

case settling.no_frame {
    expect_error {dahcorr::settling {}} "*no frame*"
}
