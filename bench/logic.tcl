# Control logic benches in Icarus: tclsh bench/logic.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl logic.tcl]

dahcorr::post logic {
    global env root

    # Run folder
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
        file delete -force $dir
    }
    file mkdir $dir

    set sources [list [file join $root model dahcorr_model.sv] \
        [file join $root rtl dahcorr_ctrl.sv]]

    # Frame, code and enable checks
    set text [logic::simulate $dir logic_tb [list [file join $root bench logic_tb.sv] {*}$sources]]
    if {[catch {logic::count $text failures} failures]} {
        return -code error "logic_tb: $failures"
    }

    # Reset from unknown registers
    set text [logic::simulate $dir reset_tb [list [file join $root bench reset_tb.sv] {*}$sources]]
    if {[catch {logic::count $text unknown_outputs} unknown]} {
        return -code error "reset_tb: $unknown"
    }

    # The first failed checks, for the reader of the log
    set log [file join $dir logic_tb.log]
    set lines [logic::failure_lines [logic::read_text $log]]
    if {[llength $lines]} {
        puts stderr "logic: [llength $lines] failed checks in $log, the first:"
        puts stderr [join [lrange $lines 0 19] \n]
    }

    return [list failures $failures unknown_outputs $unknown]
}
