# The strobe gate: strobe = ~clk & trial must stay one gate with the clock on one input and the
# trial register on the other, so that it cannot glitch. Yosys maps it to sg13g2_nor2b_1
# (A = clk, B_N = trial). Read by flow/constraint.sdc and flow/final_slack.tcl, in OpenSTA.

proc strobe_source {net} {
    # The cell pin or input port that drives net, past buffers and delay cells
    for {set step 0} {$step < 8} {incr step} {
        set port [get_ports -quiet -of_objects $net]
        if {[llength $port] == 1 && [get_property $port direction] eq "input"} {
            return $port
        }
        set driver [get_pins -of_objects $net -filter "direction==output"]
        if {[llength $driver] != 1} {
            error "strobe: net [get_full_name $net] has [llength $driver] drivers"
        }
        set cell [get_cells -of_objects $driver]
        if {![get_property [get_lib_cells -of_objects $cell] is_buffer]} {
            return $driver
        }
        set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction==input"]]
    }
    error "strobe: more than 8 buffers in a row"
}

proc strobe_gate {} {
    # The gate, checked: an error for any other netlist
    set net [get_nets strobe]
    if {[get_full_name [get_ports -quiet -of_objects $net]] ne "strobe"} {
        error "strobe: the net named strobe is not the port's"
    }
    set gate [get_cells -of_objects [strobe_source $net]]
    set name [get_full_name $gate]
    if {![string match sg13g2_nor2b_* [get_property $gate ref_name]]} {
        error "strobe is driven by $name ([get_property $gate ref_name]), not by one sg13g2_nor2b gate"
    }
    set clock [strobe_source [get_nets -of_objects [get_pins $name/A]]]
    if {[get_full_name $clock] ne "clk"} {
        error "strobe gate $name: A is driven by [get_full_name $clock], not by clk"
    }
    set enable [get_cells -quiet -of_objects [strobe_source [get_nets -of_objects [get_pins $name/B_N]]]]
    set registers {}
    foreach register [all_registers -cells] {
        lappend registers [get_full_name $register]
    }
    if {[llength $enable] != 1 || [get_full_name $enable] ni $registers
            || ![string match trial* [get_full_name $enable]]} {
        error "strobe gate $name: B_N is not driven by the trial register"
    }
    return $gate
}
