# Chopped code and the normal frame's code with X at zero and Y at the peak

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post chop_offset {
    set frames [labelled_codes [data_file codes.txt] {normal chopped}]
    return [list \
        offset_lsb [dict get $frames chopped code] \
        normal_lsb [dict get $frames normal code]]
}
