# Output code with the inputs at zero

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post offset {
    set frames [read_codes [data_file codes.txt]]
    if {[llength $frames] != 1} {
        error "codes.txt has [llength $frames] frames, one expected"
    }
    return [list offset_lsb [dict get [lindex $frames 0] code]]
}
