# Final reports for flow/run.sh: the worst setup and hold paths of each corner, and the
# strobe gate's checks, in reports/6_corner_slack.rpt

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel

proc slack_section {report title} {
    set channel [open $report a]
    puts $channel "==== $title"
    close $channel
}

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        slack_section $report "$check $corner"
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 \
            >> $report
    }
}

# The strobe gate, checked again on the final design, and its gating checks
source [file join [file dirname [info script]] strobe_gate.tcl]
set gate [get_full_name [strobe_gate]]
slack_section $report "strobe gate $gate [get_property [get_cells $gate] ref_name]"
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -to [get_pins $gate/B_N] \
            -format full_clock_expanded -digits 4 >> $report
    }
}
