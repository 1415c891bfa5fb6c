# Counts printed by the control logic benches, and their runner

source [file join $root tcl logic.tcl]

# count
case logic_count.known_output {
    expect_equal [dahcorr::logic::count [case_file logic_failures.txt] failures] 5
    expect_equal [dahcorr::logic::count [case_file logic_clean.txt] failures] 0
    expect_equal [dahcorr::logic::count [case_file logic_reset.txt] unknown_outputs] 0
    expect_equal [dahcorr::logic::count [case_file logic_reset_unknown.txt] unknown_outputs] 20
}

case logic_count.missing_line {
    expect_error {dahcorr::logic::count [case_file logic_missing.txt] failures} \
        "*without its \"failures = N\" line*"
    expect_error {dahcorr::logic::count "" failures} "*without*"
    # The other bench's count is not this one
    expect_error {dahcorr::logic::count [case_file logic_reset.txt] failures} "*without*"
}

case logic_count.garbled_line {
    expect_error {dahcorr::logic::count [case_file logic_garbled.txt] failures} \
        "*line 2*is not \"failures = N\"*"
    foreach line {"failures = -1" "failures = 2.5" "failures = 3 of 9" "failures=0" "failures: 0"} {
        expect_error [list dahcorr::logic::count $line failures] "*is not*"
    }
}

case logic_count.two_lines {
    expect_error {dahcorr::logic::count [case_file logic_twice.txt] failures} "*printed 2 times*"
}

case logic_count.early_end {
    expect_error {dahcorr::logic::count [case_file logic_early.txt] failures} \
        "*line 2: error: logic_tb timed out*"
    expect_error {dahcorr::logic::count [case_file logic_reset_untested.txt] unknown_outputs} \
        "*reset is not tested*"
    # A count printed before the end does not stand
    expect_error {dahcorr::logic::count [case_file logic_fatal.txt] failures} "*line 2: FATAL*"
}

case logic_count.failure_lines {
    expect_equal [llength [dahcorr::logic::failure_lines [case_file logic_failures.txt]]] 5
    expect_equal [dahcorr::logic::failure_lines [case_file logic_clean.txt]] {}
}

# Runner with stand-in tools
# The stand-ins print case files in place of a simulation, so the runner's handling of the
# tools' status and output is seen without Icarus.

proc stand_in {dir name body} {
    set path [file join $dir $name]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
}

proc run_runner {tools} {
    # The runner with only the folder tools on PATH, in a scratch SIGNOFF_DIR
    global env root
    set saved $env(PATH)
    set env(PATH) $tools
    set env(SIGNOFF_DIR) [scratch]
    try {
        return [run_script [file join $root bench logic.tcl]]
    } finally {
        set env(PATH) $saved
        unset -nocomplain env(SIGNOFF_DIR)
    }
}

proc cases_by_image {logic_case reset_case} {
    # A vvp stand-in that prints one case file for each bench
    global root
    set cases [file join $root tests cases]
    return "case \"\$2\" in\n\
        *logic_tb.vvp) /bin/cat '[file join $cases $logic_case]' ;;\n\
        *reset_tb.vvp) /bin/cat '[file join $cases $reset_case]' ;;\n\
        esac"
}

proc expect_runner_failure {result pattern} {
    if {[dict get $result status] == 0} {
        fail "the runner passed and printed \"[string trim [dict get $result out]]\""
    }
    if {[string trim [dict get $result out]] ne ""} {
        fail "the runner failed but printed \"[string trim [dict get $result out]]\""
    }
    if {![string match -nocase $pattern [string trim [dict get $result err]]]} {
        fail "message \"[string trim [dict get $result err]]\" does not match \"$pattern\""
    }
}

case logic_runner.known_output {
    set tools [scratch]
    stand_in $tools iverilog "exit 0"
    stand_in $tools vvp [cases_by_image logic_failures.txt logic_reset_unknown.txt]
    set result [run_runner $tools]
    expect_equal [dict get $result status] 0
    expect_equal [dict get $result out] "failures = 5\nunknown_outputs = 20\n"
    if {![string match "*5 failed checks*valid is 1, expected 0*" [dict get $result err]]} {
        fail "the failed checks are not listed: \"[dict get $result err]\""
    }
}

case logic_runner.no_iverilog {
    expect_runner_failure [run_runner [scratch]] "logic: iverilog not found"
}

case logic_runner.no_vvp {
    set tools [scratch]
    stand_in $tools iverilog "exit 0"
    expect_runner_failure [run_runner $tools] "logic: vvp not found"
}

case logic_runner.compile_fails {
    set tools [scratch]
    stand_in $tools iverilog "echo 'bench/logic_tb.sv:12: syntax error'\nexit 2"
    stand_in $tools vvp "exit 0"
    expect_runner_failure [run_runner $tools] "*iverilog failed on logic_tb*syntax error*"
}

case logic_runner.vvp_fails {
    set tools [scratch]
    stand_in $tools iverilog "exit 0"
    stand_in $tools vvp "echo 'FATAL: stop'\nexit 1"
    expect_runner_failure [run_runner $tools] "*vvp failed on logic_tb*FATAL: stop*"
}

case logic_runner.bench_without_line {
    set tools [scratch]
    stand_in $tools iverilog "exit 0"
    stand_in $tools vvp [cases_by_image logic_missing.txt logic_reset.txt]
    expect_runner_failure [run_runner $tools] "logic: logic_tb: *without*"
}

case logic_runner.reset_ends_early {
    set tools [scratch]
    stand_in $tools iverilog "exit 0"
    stand_in $tools vvp [cases_by_image logic_clean.txt logic_reset_untested.txt]
    expect_runner_failure [run_runner $tools] "logic: reset_tb: *reset is not tested*"
}
