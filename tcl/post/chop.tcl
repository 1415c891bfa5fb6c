# Chopped pairs: swap injection with Y at zero, and the full-scale products ++ and +-

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post chop {
    # Frame 1 has only the settling frame before it, so it must not pair.
    set lines [read_lines [data_file unpaired.txt]]
    if {[llength $lines] != 2} {
        error "unpaired.txt has [expr {[llength $lines] / 2}] lines, one expected"
    }
    lassign $lines number fields
    if {[llength $fields] != 3} {
        error "unpaired.txt line $number: [llength $fields] fields, 3 expected"
    }
    lassign $fields label supply level
    if {[catch {bit_of $level $supply} valid]} {
        error "unpaired.txt line $number: valid: $valid"
    }
    if {$valid} {
        error "valid is high in $label, whose only partner is the settling frame"
    }

    set frames [labelled_codes [data_file codes.txt] {x_only pos neg}]
    foreach label {x_only pos neg} {
        set code($label) [dict get $frames $label code]
        set sign($label) [dict get $frames $label sign]
        set where "codes.txt line [dict get $frames $label line]"
        if {$label eq "x_only" && $sign($label) != 0} {
            error "$where: x_only frame has sign $sign($label), 0 expected"
        }
        if {$label ne "x_only" && $sign($label) == 0} {
            error "$where: $label frame has sign 0"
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
        code_pos $code(pos) \
        code_neg $code(neg)]
}
