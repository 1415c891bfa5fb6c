# Chopped pairs: the full-scale products ++ and +-, and swap injection with Y at zero

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post chop {
    set labels {pos_first pos neg_first neg mixed x_only}
    set frames [labelled_codes [data_file codes.txt] $labels]
    foreach label $labels {
        set code($label) [dict get $frames $label code]
        set sign($label) [dict get $frames $label sign]
        set where($label) "codes.txt line [dict get $frames $label line]"
    }

    # Signs that the bench's inputs give
    foreach label {mixed x_only} {
        if {$sign($label) != 0} {
            error "$where($label): $label frame has sign $sign($label), 0 expected"
        }
    }
    foreach label {pos_first pos neg_first neg} {
        if {$sign($label) == 0} {
            error "$where($label): $label frame has sign 0"
        }
    }
    foreach {label first} {pos pos_first neg neg_first} {
        if {$sign($label) != $sign($first)} {
            error "$where($label): $label frame has another sign than $first"
        }
    }
    if {$sign(pos) == $sign(neg)} {
        error "the pos and neg frames have the same sign $sign(pos)"
    }

    # Magnitudes with the product's sign, so a wrong sign reads negative
    set pos [expr {$code(pos) * $sign(pos)}]
    set neg [expr {$code(neg) * $sign(neg)}]

    return [list \
        injection_lsb $code(x_only) \
        fs_min_lsb [expr {min($pos, $neg)}] \
        fs_max_lsb [expr {max($pos, $neg)}] \
        sum_lsb [expr {$code(pos) + $code(neg)}] \
        code_pos_first $code(pos_first) \
        code_pos $code(pos) \
        code_neg_first $code(neg_first) \
        code_neg $code(neg) \
        code_mixed $code(mixed)]
}
