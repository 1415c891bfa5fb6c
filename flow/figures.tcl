# Figures of flow/run.sh, read from the flow's logs and reports
# The procedures take a report's text and return a figure, or fail. Run as a script with the
# flow's log and report folders and the power report, it prints the figures.

namespace eval ::flow {
    variable corners {slow fast}
}

proc ::flow::number {value what} {
    # Only plain decimals pass
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return -code error "$what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc ::flow::route_violations {log} {
    # Detailed-route violations after the last iteration, in a log that completed routing
    set count ""
    set complete 0
    foreach line [split $log \n] {
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$} $line -> count]} {
                return -code error "route log line \"$line\" cannot be read"
            }
            set complete 0
        } elseif {[string match {\[INFO DRT-0198\] Complete detail routing.*} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        return -code error "route log has no count of violations"
    }
    if {!$complete} {
        return -code error "route log does not complete detailed routing after its last count"
    }
    return [scan $count %d]
}

proc ::flow::section {text title} {
    # The lines under "==== title", up to the next such heading
    set found 0
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match {==== *} $line]} {
            set inside [expr {[string range $line 5 end] eq $title}]
            incr found $inside
        } elseif {$inside} {
            lappend lines $line
        }
    }
    if {$found != 1} {
        return -code error "report has [expr {$found ? $found : "no"}] section \"$title\""
    }
    return [join $lines \n]
}

proc ::flow::worst_slack {text what} {
    # The least slack of the paths in a report_checks text
    set slacks {}
    foreach line [split $text \n] {
        if {![string match {*slack (*} $line]} {
            continue
        }
        if {![regexp {^ *(\S+) +slack \((MET|VIOLATED)\)$} $line -> value verdict]} {
            return -code error "$what: line \"[string trim $line]\" cannot be read"
        }
        set slack [number $value "$what slack"]
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            return -code error "$what: slack $value is $verdict"
        }
        lappend slacks $slack
    }
    if {![llength $slacks]} {
        return -code error "$what has no path"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

proc ::flow::slack {report check corners} {
    # Worst slack of check (setup or hold) over the corners' sections of the report
    if {![llength $corners]} {
        return -code error "no corners"
    }
    set slacks {}
    foreach corner $corners {
        lappend slacks [worst_slack [section $report "$check $corner"] "$check $corner"]
    }
    return [tcl::mathfunc::min {*}$slacks]
}

proc ::flow::strobe_checks {report corners} {
    # The strobe gate's section holds a setup and a hold data check at each corner: their slacks
    set matches [regexp -all -inline -line {^==== (strobe gate .*)$} $report]
    if {[llength $matches] != 2} {
        return -code error "report has [expr {[llength $matches] / 2}] strobe gate sections, expected 1"
    }
    set text [section $report [lindex $matches 1]]
    set slacks {}
    foreach check {setup hold} {
        set count [regexp -all -line "^ .* data check $check time\$" $text]
        if {$count != [llength $corners]} {
            return -code error "strobe gate: $count $check checks for [llength $corners] corners"
        }
        dict set slacks $check {}
    }
    foreach path [lrange [split [string map [list "\nStartpoint:" \x01] "\n$text"] \x01] 1 end] {
        set check [expr {[string match "* data check setup time*" $path] ? "setup" : "hold"}]
        dict lappend slacks $check [worst_slack $path "strobe gate $check"]
    }
    return $slacks
}

proc ::flow::metric {json name} {
    # One number from the flow's metrics (a JSON object of name and value pairs)
    set values [regexp -all -inline "\"[string map {. \\.} $name]\": *(\[^,\}\\s\]+)" $json]
    if {[llength $values] != 2} {
        return -code error "metrics hold [expr {[llength $values] / 2}] values of $name, expected 1"
    }
    return [number [lindex $values 1] $name]
}

proc ::flow::agree {value reference what} {
    # The corners' reports are printed to 0.1 ps, the metrics in full.
    if {!(abs($value - $reference) <= 1e-3)} {
        return -code error "$what: $value from the corners' reports against $reference from the\
            flow's metrics"
    }
    return $value
}

proc ::flow::power_uw {report} {
    # Total power of a report_power table in Watts, in uW
    if {![regexp -line {^ +Power +Power +Power +Power \(Watts\)$} $report]} {
        return -code error "power report has no table in Watts"
    }
    set rows [regexp -all -inline -line {^Total +(.*)$} $report]
    if {[llength $rows] != 2} {
        return -code error "power report has [expr {[llength $rows] / 2}] Total rows, expected 1"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 1]]
    if {[llength $fields] != 5 || [lindex $fields 4] ne "100.0%"} {
        return -code error "power report Total row \"[lindex $rows 0]\" cannot be read"
    }
    lassign [lmap field [lrange $fields 0 3] {number $field power}] internal switching leakage total
    if {$total <= 0 || abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
        return -code error "power report: $internal + $switching + $leakage W is not the total $total W"
    }
    return [expr {$total * 1e6}]
}

# Script: tclsh flow/figures.tcl LOGS REPORTS POWER_REPORT

proc ::flow::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::flow::main {logs reports power} {
    variable corners
    set violations [route_violations [read_text [file join $logs 5_2_route.log]]]
    set slack_report [read_text [file join $reports 6_corner_slack.rpt]]
    set metrics [read_text [file join $logs 6_report.json]]
    set setup [agree [slack $slack_report setup $corners] \
        [metric $metrics finish__timing__setup__ws] "setup slack"]
    set hold [agree [slack $slack_report hold $corners] \
        [metric $metrics finish__timing__hold__ws] "hold slack"]
    strobe_checks $slack_report $corners
    set power [power_uw [read_text $power]]
    return [list route_violations $violations setup_slack_ns $setup hold_slack_ns $hold \
        power_uw [format %.4f $power]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/figures.tcl LOGS REPORTS POWER_REPORT"
        exit 1
    }
    if {[catch {::flow::main {*}$argv} figures]} {
        puts stderr "error: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
