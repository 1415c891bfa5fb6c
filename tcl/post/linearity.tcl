# Nonlinearity of the integrated output over the X levels

source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

dahcorr::post linearity {
    set rows [read_columns [data_file linearity.txt] 2]
    if {[llength $rows] < 11} {
        error "linearity.txt has [llength $rows] levels, at least 11 needed"
    }
    set xs {}
    set values {}
    foreach row $rows {
        lassign $row x value
        if {$x in $xs} {
            error "linearity.txt repeats the level $x V"
        }
        lappend xs $x
        lappend values $value
    }
    return [list \
        nl_pct [nonlinearity_pct $xs $values] \
        fs_value [full_scale $xs $values]]
}
