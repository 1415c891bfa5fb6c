# Output code with the inputs at zero

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post offset {
    return [list offset_lsb [single_code [data_file codes.txt]]]
}
