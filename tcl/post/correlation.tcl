# Sine correlation and quadrature rejection against the DC full scale

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post correlation {
    foreach frame [read_codes [data_file codes.txt]] {
        set label [dict get $frame label]
        set where "codes.txt line [dict get $frame line]"
        if {$label ni {dc sin quad}} {
            error "$where: unknown label $label"
        }
        if {[info exists found($label)]} {
            error "$where: label $label repeated"
        }
        set found($label) $frame
    }
    foreach label {dc sin quad} {
        if {![info exists found($label)]} {
            error "codes.txt has no $label frame"
        }
    }

    # Signed codes
    # Both ratios are taken on code times sign, so a sine frame of either phase
    # against a DC frame of either sign reads positive when the channel is right.
    foreach label {dc sin} {
        set sign [dict get $found($label) sign]
        if {$sign == 0} {
            error "codes.txt line [dict get $found($label) line]: $label frame has sign 0"
        }
        set signed($label) [expr {[dict get $found($label) code] * $sign}]
    }
    if {$signed(dc) == 0} {
        error "the dc code is 0"
    }
    set quad [dict get $found(quad) code]

    return [list \
        sine_ratio [expr {double($signed(sin)) / $signed(dc)}] \
        quad_ratio [expr {abs(double($quad)) / abs($signed(dc))}]]
}
