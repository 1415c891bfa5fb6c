# Zero-input code, over range and recovery, and the chopped pairs of one sequence of frames

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post sequence {
    set labels {zero full_in pos over full_after neg_first neg mixed x_only}
    set frames [labelled_codes [data_file codes.txt] $labels]
    foreach label $labels {
        set code($label) [dict get $frames $label code]
        set sign($label) [dict get $frames $label sign]
        set where($label) "codes.txt line [dict get $frames $label line]"
    }

    # Signs that the bench's inputs give
    foreach label {zero mixed x_only} {
        if {$sign($label) != 0} {
            error "$where($label): $label frame has sign $sign($label), 0 expected"
        }
    }
    foreach label {full_in pos over full_after neg_first neg} {
        if {$sign($label) == 0} {
            error "$where($label): $label frame has sign 0"
        }
    }
    foreach label {pos full_after} {
        if {$sign($label) != $sign(full_in)} {
            error "$where($label): $label frame has another sign than full_in"
        }
    }
    foreach label {over neg_first neg} {
        if {$sign($label) == $sign(full_in)} {
            error "$where($label): $label frame has the sign of full_in"
        }
    }

    # Over range: signed magnitude beyond the in-range full scale, and the same
    # in-range frame after the over-range frame against after an in-range one
    set margin [expr {$code(over) * $sign(over) - abs($code(full_in))}]

    # Chopped pairs: magnitudes with the product's sign, so a wrong sign reads negative
    set pos [expr {$code(pos) * $sign(pos)}]
    set neg [expr {$code(neg) * $sign(neg)}]

    return [list \
        zero_lsb $code(zero) \
        overrange_margin_lsb $margin \
        recovery_lsb [expr {abs($code(full_after) - $code(full_in))}] \
        injection_lsb $code(x_only) \
        fs_min_lsb [expr {min($pos, $neg)}] \
        fs_max_lsb [expr {max($pos, $neg)}] \
        sum_lsb [expr {$code(pos) + $code(neg)}] \
        code_full_in $code(full_in) \
        code_over $code(over) \
        code_full_after $code(full_after) \
        code_pos $code(pos) \
        code_neg_first $code(neg_first) \
        code_neg $code(neg) \
        code_mixed $code(mixed)]
}
