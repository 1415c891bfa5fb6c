# Sine correlation and quadrature rejection against the DC full scale

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post correlation {
    set frames [labelled_codes [data_file codes.txt] {dc sin quad}]
    foreach label {dc sin quad} {
        set found($label) [dict get $frames $label]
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
