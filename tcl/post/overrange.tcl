# Over-range code against full scale, and the full-scale frame after it

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post overrange {
    set labels {full_first full_second over full_after}
    set frames [labelled_codes [data_file codes.txt] $labels]
    foreach label $labels {
        set found($label) [dict get $frames $label]
        if {[dict get $found($label) sign] == 0} {
            error "codes.txt line [dict get $found($label) line]: $label frame has sign 0"
        }
        set code($label) [dict get $found($label) code]
        set sign($label) [dict get $found($label) sign]
    }
    foreach label {full_second full_after} {
        if {$sign($label) != $sign(full_first)} {
            error "codes.txt line [dict get $found($label) line]: $label frame\
                has another sign than full_first"
        }
    }

    # Signed margin
    # The in-range reference is the greater magnitude, so an in-range frame read
    # with the wrong sign cannot raise the margin.
    set full [expr {max(abs($code(full_first)), abs($code(full_second)))}]
    set margin [expr {$code(over) * $sign(over) - $full}]

    return [list \
        overrange_margin_lsb $margin \
        recovery_lsb [expr {abs($code(full_after) - $code(full_second))}] \
        code_first $code(full_first) \
        code_in $code(full_second) \
        code_over $code(over) \
        code_after $code(full_after)]
}
