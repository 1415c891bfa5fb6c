# Code of one conversion

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post frame {
    return [list code [single_code [data_file codes.txt]]]
}
