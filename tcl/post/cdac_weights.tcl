# Bit weights, worst carry and INL of the CDAC array from the weight deck's log

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. model.tcl]

dahcorr::post cdac_weights {
    set channel [open [data_file run.log] r]
    set log [read $channel]
    close $channel
    return [weight_figures [cdac_weights $log]]
}
