# Full-scale codes signed by the product, their repeatability and the settling at the strobes

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post fullscale {
    set frames [read_codes [data_file codes.txt]]

    # Signed extremes
    set signed {}
    foreach frame $frames {
        if {[dict get $frame sign] == 0} {
            error "codes.txt line [dict get $frame line]: a full-scale frame has sign 0"
        }
        lappend signed [expr {[dict get $frame code] * [dict get $frame sign]}]
    }

    # Repeats of one label
    # Each frame is compared with the previous frame of its label, wherever it sits.
    set repeat {}
    foreach frame $frames {
        set label [dict get $frame label]
        if {[info exists previous($label)]} {
            set before $previous($label)
            if {[dict get $before sign] != [dict get $frame sign]} {
                error "codes.txt line [dict get $frame line]: label $label changes sign"
            }
            set step [expr {abs([dict get $frame code] - [dict get $before code])}]
            if {$repeat eq "" || $step > $repeat} {
                set repeat $step
            }
        }
        set previous($label) $frame
    }
    if {$repeat eq ""} {
        error "codes.txt has no label twice, so repeatability cannot be measured"
    }

    # Settling at the strobes
    set settle [settling [read_trials [data_file settle.txt]]]

    # Wall time of the transient over its nine frames, settling frame included
    set start [number [lindex [read_lines [data_file clock_start.txt]] 1 0] "start time"]
    set end [number [lindex [read_lines [data_file clock_end.txt]] 1 0] "end time"]
    if {$end <= $start} {
        error "the transient ends before it starts"
    }

    return [list \
        seconds_per_frame [format %.1f [expr {($end - $start) / 9.0}]] \
        fs_min_lsb [tcl::mathfunc::min {*}$signed] \
        fs_max_lsb [tcl::mathfunc::max {*}$signed] \
        repeat_lsb $repeat \
        frames [llength $frames] \
        settle_top_lsb [dict get $settle top_lsb] \
        settle_top_frame [dict get $settle top_frame] \
        settle_top_trial [dict get $settle top_clock] \
        settle_preamp_lsb [dict get $settle preamp_lsb] \
        settle_preamp_frame [dict get $settle preamp_frame] \
        settle_preamp_trial [dict get $settle preamp_clock] \
        settle_preamp_strobes [dict get $settle strobes] \
        settle_preamp_all_lsb [dict get $settle preamp_all_lsb] \
        lsb_mv [expr {1000 * [dict get $settle lsb]}] \
        preamp_gain [dict get $settle gain]]
}
