# Zero-input code, over-range code against full scale, and the full-scale frame after it

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post overrange {
    set labels {zero full_in over full_after}
    set frames [labelled_codes [data_file codes.txt] $labels]
    foreach label $labels {
        set code($label) [dict get $frames $label code]
        set sign($label) [dict get $frames $label sign]
        set where($label) "codes.txt line [dict get $frames $label line]"
    }

    # Signs that the bench's inputs give
    if {$sign(zero) != 0} {
        error "$where(zero): zero frame has sign $sign(zero), 0 expected"
    }
    foreach label {full_in over full_after} {
        if {$sign($label) == 0} {
            error "$where($label): $label frame has sign 0"
        }
    }
    if {$sign(full_after) != $sign(full_in)} {
        error "$where(full_after): full_after frame has another sign than full_in"
    }
    if {$sign(over) == $sign(full_in)} {
        error "$where(over): over frame has the sign of full_in"
    }

    # Signed margin beyond the in-range magnitude, so an in-range frame read with the
    # wrong sign cannot raise it
    set margin [expr {$code(over) * $sign(over) - abs($code(full_in))}]

    return [list \
        zero_lsb $code(zero) \
        overrange_margin_lsb $margin \
        recovery_lsb [expr {abs($code(full_after) - $code(full_in))}] \
        code_full_in $code(full_in) \
        code_over $code(over) \
        code_full_after $code(full_after)]
}
