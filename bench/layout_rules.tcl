# Substrate ties, wide-line spacing and Via4 to MIM on a drawn GDS: tclsh bench/layout_rules.tcl GDS CELL

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl layout_rules.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh bench/layout_rules.tcl GDS CELL"
    exit 1
}

# Under signoff the cell measured must be the block it extracted
dahcorr::post layout_rules {
    global argv env
    lassign $argv gds cell
    if {[info exists env(SIGNOFF_NETLIST)]} {
        layout::require_subcircuit $env(SIGNOFF_NETLIST) $cell
    }
    set figures [layout::measure $gds $cell]
    if {![dict exists $figures lub_max_um]} {
        puts stderr "layout_rules: $cell has no N+ outside NWell (lub_nplus_um2 = 0),\
            so LU.b has no distance to measure and lub_max_um is not printed"
    }
    return $figures
}
