# Figures of the OpenROAD flow script, from excerpts of its logs and reports

source [file join $root flow figures.tcl]

# Excerpts of one run: routing ends with 0 violations after 20; setup slack 49.2651 ns at slow
# and 49.5827 ns at fast, hold slack 0.2972 ns at slow and 0.0940 ns at fast; 6.62355 uW.
set route_log [case_file flow_route_log.txt]
set slack_report [case_file flow_corner_slack.txt]
set metrics [case_file flow_metrics.txt]
set power_report [case_file flow_power.txt]

proc replace_once {text old new} {
    # text with the one occurrence of old replaced
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        fail "\"$old\" is not in the excerpt exactly once"
    }
    return [string replace $text $first [expr {$first + [string length $old] - 1}] $new]
}

# route_violations
case flow.route_violations.last_iteration {
    # The second iteration's 20 are repaired by the third
    expect_equal [flow::route_violations $route_log] 0
    set log [replace_once $route_log "Number of violations = 0." "Number of violations = 7."]
    expect_equal [flow::route_violations $log] 7
}

case flow.route_violations.bad_input {
    expect_error {flow::route_violations ""} "*no count*"
    expect_error {flow::route_violations [replace_once $route_log \
        "\[INFO DRT-0198\] Complete detail routing." ""]} "*does not complete*"
    expect_error {flow::route_violations \
        "$route_log\n\[INFO DRT-0199\]   Number of violations = 2.\n"} "*does not complete*"
    expect_error {flow::route_violations [replace_once $route_log \
        "Number of violations = 0." "Number of violations = none."]} "*cannot be read*"
}

# slack
case flow.slack.worst_corner {
    # Setup is worst at slow, hold at fast
    expect_near [flow::slack $slack_report setup {slow fast}] 49.2651 1e-9
    expect_near [flow::slack $slack_report hold {slow fast}] 0.0940 1e-9
    expect_near [flow::slack $slack_report setup {fast}] 49.5827 1e-9
    expect_near [flow::slack $slack_report hold {slow}] 0.2972 1e-9
}

case flow.slack.corners_swapped {
    # The same values under the other corner's names: worst at fast for setup, at slow for hold
    set swapped [string map {
        "==== setup slow" "==== setup fast" "==== setup fast" "==== setup slow"
        "==== hold slow" "==== hold fast" "==== hold fast" "==== hold slow"
    } $slack_report]
    expect_near [flow::slack $swapped setup {slow fast}] 49.2651 1e-9
    expect_near [flow::slack $swapped hold {slow fast}] 0.0940 1e-9
    expect_near [flow::slack $swapped setup {slow}] 49.5827 1e-9
}

case flow.slack.violated {
    set report [replace_once $slack_report "49.5827   slack (MET)" "-3.2500   slack (VIOLATED)"]
    expect_near [flow::slack $report setup {slow fast}] -3.25 1e-9
    expect_near [flow::slack $report hold {slow fast}] 0.0940 1e-9
}

case flow.slack.bad_input {
    expect_error {flow::slack $slack_report setup {}} "*no corners*"
    expect_error {flow::slack $slack_report setup {slow typ}} "*no section \"setup typ\"*"
    expect_error {flow::slack [replace_once $slack_report "==== hold fast\n" ""] \
        hold {slow fast}} "*no section \"hold fast\"*"
    expect_error {flow::slack "$slack_report==== setup slow\n" setup {slow fast}} \
        "*2 section \"setup slow\"*"
    expect_error {flow::slack "==== setup slow\nNo paths found.\n" setup {slow}} "*no path*"
    expect_error {flow::slack [replace_once $slack_report "49.2651   slack" "49.26x1   slack"] \
        setup {slow fast}} "*not a number*"
    expect_error {flow::slack [replace_once $slack_report "49.2651   slack (MET)" \
        "-49.2651   slack (MET)"] setup {slow fast}} "*is MET*"
    expect_error {flow::slack [replace_once $slack_report "49.2651   slack (MET)" \
        "49.2651   slack (MET"] setup {slow fast}} "*cannot be read*"
}

# strobe_checks
case flow.strobe_checks.values {
    set slacks [flow::strobe_checks $slack_report {slow fast}]
    expect_equal [dict keys $slacks] {setup hold}
    lassign [dict get $slacks setup] slow fast
    expect_near $slow 249.1765 1e-9
    expect_near $fast 249.5453 1e-9
    lassign [dict get $slacks hold] slow fast
    expect_near $slow 0.4109 1e-9
    expect_near $fast 0.1390 1e-9
}

case flow.strobe_checks.bad_input {
    expect_error {flow::strobe_checks $slack_report {slow}} "*2 setup checks for 1 corners*"
    set first [string first "==== strobe gate" $slack_report]
    expect_error {flow::strobe_checks [string range $slack_report 0 [expr {$first - 1}]] \
        {slow fast}} "*0 strobe gate sections*"
    expect_error {flow::strobe_checks [string map {"data check hold time" "library hold time"} \
        $slack_report] {slow fast}} "*0 hold checks*"
}

# metric and agree
case flow.metric.values {
    expect_near [flow::metric $metrics finish__timing__setup__ws] 49.2651 1e-9
    expect_near [flow::metric $metrics finish__timing__hold__ws] 0.0940352 1e-9
    expect_near [flow::metric $metrics finish__timing__fmax] 2.2186e6 1e-9
    expect_near [flow::agree 0.0940 0.0940352 "hold slack"] 0.0940 1e-9
}

case flow.metric.bad_input {
    expect_error {flow::metric $metrics finish__timing__setup__tns_max} "*0 values*"
    expect_error {flow::metric "$metrics$metrics" finish__timing__setup__ws} "*2 values*"
    expect_error {flow::metric [replace_once $metrics 0.0940352 nan] finish__timing__hold__ws} \
        "*not a number*"
    expect_error {flow::agree 0.0940 0.1880 "hold slack"} "*hold slack: 0.094*0.188*"
    expect_error {flow::agree 0.0940 -0.0940 "hold slack"} "*hold slack*"
}

# power_uw
case flow.power_uw.total {
    expect_near [flow::power_uw $power_report] 6.62355 1e-9
}

case flow.power_uw.bad_input {
    expect_error {flow::power_uw ""} "*no table in Watts*"
    expect_error {flow::power_uw [string map {(Watts) (mW)} $power_report]} "*no table in Watts*"
    expect_error {flow::power_uw [replace_once $power_report "\nTotal " "\nSum "]} "*0 Total rows*"
    expect_error {flow::power_uw [replace_once $power_report 6.623550e-06 1.324710e-05]} \
        "*is not the total*"
    expect_error {flow::power_uw [replace_once $power_report 6.623550e-06 6.62e-06x]} \
        "*not a number*"
    expect_error {flow::power_uw [replace_once $power_report " 100.0%" ""]} "*cannot be read*"
}

# The script: the figures from a run's files, or nothing and a message
proc run_figures {files} {
    global root
    set dir [scratch]
    foreach {name text} $files {
        write_file [file join $dir $name] $text
    }
    return [run_script [file join $root flow figures.tcl] [file join $dir logs] \
        [file join $dir reports] [file join $dir power.rpt]]
}

set run_files [list logs/5_2_route.log $route_log logs/6_report.json $metrics \
    reports/6_corner_slack.rpt $slack_report power.rpt $power_report]

case flow.script.figures {
    set result [run_figures $run_files]
    expect_equal [dict get $result status] 0
    expect_equal [dict get $result out] [join {
        "route_violations = 0" "setup_slack_ns = 49.2651" "hold_slack_ns = 0.094"
        "power_uw = 6.6236" ""} \n]
}

case flow.script.failures {
    foreach {files pattern} [list \
        [lrange $run_files 0 end-2] "*power.rpt*" \
        [lreplace $run_files 0 1] "*5_2_route.log*" \
        [lreplace $run_files 3 3 [replace_once $metrics 49.2651 49.3651]] "*setup slack*" \
        [lreplace $run_files 5 5 [replace_once $slack_report "==== hold fast\n" ""]] \
            "*hold fast*"] {
        set result [run_figures $files]
        if {[dict get $result status] == 0} {
            fail "passed with a broken input: [dict get $result out]"
        }
        expect_equal [dict get $result out] ""
        if {![string match $pattern [dict get $result err]]} {
            fail "message \"[string trim [dict get $result err]]\" does not match \"$pattern\""
        }
    }
}
