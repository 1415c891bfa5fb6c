# Icarus runs of the control logic benches and the counts they print

namespace eval ::dahcorr::logic {}

proc ::dahcorr::logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        return -code error "$name not found"
    }
    return $path
}

proc ::dahcorr::logic::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::dahcorr::logic::tail {text {count 10}} {
    set lines [split [string trim $text] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc ::dahcorr::logic::simulate {dir top sources} {
    # Compiles one bench and returns what vvp printed
    set iverilog [tool iverilog]
    set vvp [tool vvp]
    set image [file join $dir $top.vvp]
    set compile_log [file join $dir $top.compile.log]
    set log [file join $dir $top.log]

    if {[catch {exec {*}$iverilog -g2012 -s $top -o $image {*}$sources >& $compile_log}]} {
        return -code error "iverilog failed on $top:\n[tail [read_text $compile_log]]"
    }

    # vvp exits 0 after $finish, so only a crash or $fatal gives a status
    if {[catch {exec {*}$vvp -n $image >& $log} message]} {
        return -code error "vvp failed on $top ($message):\n[tail [read_text $log]]"
    }
    return [read_text $log]
}

proc ::dahcorr::logic::count {text figure} {
    # The N of the one line "figure = N" in a bench's output
    # A bench that ends early says so on an error line, and the count it may have printed
    # before does not stand.
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M} $line]} {
            return -code error "line $number: $line"
        }
        if {[regexp "^${figure}\\M" $line]} {
            if {![regexp "^${figure} = (\[0-9\]+)\$" $line -> value]} {
                return -code error "line $number: \"$line\" is not \"$figure = N\""
            }
            lappend values [scan $value %d]
        }
    }
    if {[llength $values] == 0} {
        return -code error "the bench ended without its \"$figure = N\" line"
    }
    if {[llength $values] > 1} {
        return -code error "$figure is printed [llength $values] times"
    }
    return [lindex $values 0]
}

proc ::dahcorr::logic::failure_lines {text} {
    # A bench's messages for its failed checks
    return [lsearch -all -inline -regexp [split $text \n] {^fail: }]
}
