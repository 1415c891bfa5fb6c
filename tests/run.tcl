# Runs every tests/test_*.tcl and counts its cases

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
cd $root

# Known misses

set misses [dict create]
if {[catch {open [file join $tests misses.txt] r} channel]} {
    puts stderr "tests/misses.txt cannot be read: $channel"
    puts "0 passed, 1 failed"
    exit 1
}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "tests/misses.txt: \"$line\" has no reason"
        puts "0 passed, 1 failed"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# Scratch folders
# A SIGNOFF_DIR left in the environment would give the post scripts real data.

unset -nocomplain env(SIGNOFF_DIR)
set temp_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    dahcorr_tests.[pid]]
file delete -force $temp_root
file mkdir $temp_root

# Helpers for the test files

set helpers {
    proc fail {message} {
        return -level 2 -code error $message
    }

    proc expect_equal {actual expected} {
        if {$actual ne $expected} {
            fail "got \"$actual\", expected \"$expected\""
        }
    }

    proc expect_near {actual expected tolerance} {
        # Relative tolerance, absolute when the expected value is zero
        if {![string is double -strict $actual]} {
            fail "got \"$actual\", expected a number near $expected"
        }
        set limit [expr {$expected == 0 ? $tolerance : $tolerance * abs($expected)}]
        if {!(abs($actual - $expected) <= $limit)} {
            fail "got $actual, expected $expected within $tolerance"
        }
    }

    proc expect_error {script {pattern *}} {
        if {![catch {uplevel 1 $script} message]} {
            fail "no error from {$script}, it returned \"$message\""
        }
        if {![string match -nocase $pattern $message]} {
            fail "error \"$message\" does not match \"$pattern\""
        }
    }

    proc scratch {} {
        global temp_root
        # Each test file runs in its own interpreter, so the count restarts there.
        while {[file exists [set dir [file join $temp_root [incr ::scratch_count]]]]} {}
        file mkdir $dir
        return $dir
    }

    proc write_file {path text} {
        # Writes text to path as it is, making its folder
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    proc case_file {name} {
        global root
        set channel [open [file join $root tests cases $name] r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc run_script {script args} {
        # Runs a Tcl script in a child tclsh: its exit status, standard output and error
        set out [file join [scratch] stdout]
        set err [file join [file dirname $out] stderr]
        set status [catch {
            exec [info nameofexecutable] $script {*}$args > $out 2> $err
        } message options]
        set code 0
        if {$status} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                fail "$script did not run: $message"
            }
        }
        set result [list status $code]
        foreach stream {out err} {
            set channel [open [set $stream] r]
            dict set result $stream [read $channel]
            close $channel
        }
        return $result
    }

    proc run_post {name files {set_dir 1}} {
        # files: name and content pairs, written into a fresh SIGNOFF_DIR
        global env
        set dir [scratch]
        foreach {file text} $files {
            write_file [file join $dir $file] $text
        }
        if {$set_dir} {
            set env(SIGNOFF_DIR) $dir
        }
        set result [run_script [file join tcl post $name.tcl]]
        unset -nocomplain env(SIGNOFF_DIR)
        return $result
    }

    proc printed_figures {name result} {
        # The figures of a script that must have passed, in the order printed
        if {[dict get $result status] != 0} {
            return -level 2 -code error \
                "$name exited [dict get $result status]: [string trim [dict get $result err]]"
        }
        set figures {}
        foreach line [split [string trim [dict get $result out]] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> figure value]} {
                return -level 2 -code error "$name printed \"$line\""
            }
            if {[dict exists $figures $figure]} {
                return -level 2 -code error "$name printed $figure twice"
            }
            dict set figures $figure $value
        }
        return $figures
    }

    proc expect_figures {name files expected} {
        # expected: figure, value and relative tolerance triples, the whole output
        set printed [printed_figures $name [run_post $name $files]]
        set names [dict keys $printed]
        set wanted {}
        foreach {figure value tolerance} $expected {
            lappend wanted $figure
        }
        if {[lsort $names] ne [lsort $wanted]} {
            fail "$name printed {$names}, expected {$wanted}"
        }
        foreach {figure value tolerance} $expected {
            if {[catch {expect_near [dict get $printed $figure] $value $tolerance} message]} {
                fail "$figure: $message"
            }
        }
    }

    proc expect_codes {name text expected} {
        # A post script that reads codes.txt; expected: figure and value pairs, each exact
        set triples {}
        foreach {figure value} $expected {
            lappend triples $figure $value 0
        }
        expect_figures $name [list codes.txt $text] $triples
    }

    proc expect_failure {name files {pattern *} {set_dir 1}} {
        set result [run_post $name $files $set_dir]
        if {[dict get $result status] == 0} {
            fail "$name passed and printed \"[string trim [dict get $result out]]\""
        }
        if {[string trim [dict get $result out]] ne ""} {
            fail "$name failed but printed \"[string trim [dict get $result out]]\""
        }
        set err [string trim [dict get $result err]]
        if {$err eq ""} {
            fail "$name failed without a message"
        }
        if {![string match -nocase $pattern $err]} {
            fail "$name message \"$err\" does not match \"$pattern\""
        }
    }

    proc frame_line {label sign code {supply 1.2}} {
        # Bits a little inside the rails, valid high
        set value [expr {$code & 0x3ff}]
        set fields [list $label $sign $supply [expr {$supply - 0.002}]]
        for {set k 9} {$k >= 0} {incr k -1} {
            lappend fields [expr {($value >> $k) & 1 ? $supply - 0.001 : 0.001}]
        }
        return [join $fields " "]
    }

    proc lines {args} {
        # One text of the given lines, each ending in a newline
        return [join $args \n]\n
    }

    proc set_field {line index value} {
        set fields [regexp -all -inline {\S+} $line]
        return [join [lreplace $fields $index $index $value] " "]
    }

    proc edited_lines {text index field value} {
        # The text with one field of its line index replaced
        set all [split [string trim $text] \n]
        return [lines {*}[lreplace $all $index $index [set_field [lindex $all $index] $field $value]]]
    }

    proc trial_lines {frame first {errors {}} {gain 5.0}} {
        # Ten trials of a binary SAR from a settled residue of first LSB at k = 49, with
        # 0.5 mV LSB, the hold at 0.5 V, an output offset of 2 mV and the preamp limited
        # beyond 10.5 mV. errors: clock, top-plate and input-referred preamp errors at the
        # strobe, in LSB
        set lsb 0.5e-3
        set residue $first
        set lines {}
        for {set clock 49} {$clock <= 58} {incr clock} {
            if {$clock > 49} {
                set weight [expr {2 ** (58 - $clock)}]
                set residue [expr {$residue > 0 ? $residue - $weight : $residue + $weight}]
            }
            set input [expr {$residue * $lsb}]
            set output [expr {2e-3 + $gain * max(-10.5e-3, min(10.5e-3, $input))}]
            set top_error 0.0
            set preamp_error 0.0
            foreach {at top_lsb preamp_lsb} $errors {
                if {$at == $clock} {
                    set top_error [expr {$top_lsb * $lsb}]
                    set preamp_error [expr {$preamp_lsb * $gain * $lsb}]
                }
            }
            lappend lines [format "%d %d %.12g %.12g %.12g %.12g %.12g" $frame $clock \
                [expr {0.5 + $input}] $input $output $top_error $preamp_error]
        }
        return [join $lines \n]\n
    }

    source [file join $root tcl measure.tcl]
}

# Cases

set passed 0
set failed 0
set missed 0
set seen [dict create]

proc record {name status message} {
    global passed failed missed misses seen
    if {[dict exists $seen $name]} {
        set status 1
        set message "case name used twice"
    }
    dict set seen $name 1
    if {[dict exists $misses $name]} {
        if {$status} {
            incr missed
            puts "MISS $name: [dict get $misses $name] ($message)"
        } else {
            incr passed
            puts "NOTE $name is listed as a miss but passed"
        }
    } elseif {$status} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
    }
}

proc run_case {child name body} {
    switch -- [catch {$child eval $body} message] {
        0 - 2 {
            record $name 0 ""
        }
        1 {
            record $name 1 [string trim $message]
        }
        default {
            record $name 1 "case ended with break or continue"
        }
    }
}

set files [lsort [glob -nocomplain -directory $tests test_*.tcl]]
foreach path $files {
    set child [interp create]
    $child eval [list set root $root]
    $child eval [list set temp_root $temp_root]
    $child alias case run_case $child
    set status [catch {
        $child eval $helpers
        $child eval [list source $path]
    } message]
    if {$status == 1} {
        record [file tail $path] 1 "stopped outside a case: $message"
    }
    interp delete $child
}

foreach name [dict keys $misses] {
    if {![dict exists $seen $name]} {
        puts stderr "tests/misses.txt names $name, which is not a case"
    }
}
file delete -force $temp_root

if {$passed + $failed + $missed == 0} {
    puts stderr "no test cases found under tests/"
    puts "0 passed, 1 failed"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
