# Converter DNL and INL from the model over a fine ramp of X, with the CDAC's bit weights

namespace eval ::dnl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow_cold fast_hot}
    variable peaks {0.15 0.6}

    # About 36 frames a code over the 560 codes of either range
    variable steps 20000

    # At least this many frames a code, or the ramp is too coarse for code density
    variable least_density 10

    # Noise off, so that each code's width is the CDAC's and the cell's alone
    variable parameters {CMP_NOISE 0}
}

source [file join $::dnl::root tools plots.tcl]

# Weights

proc ::dnl::corner_weights {run bench corner} {
    # Bit weights over the mean unit from the weight deck's log of one corner of a run
    set path [file join $run spec $bench $corner run.log]
    if {![file isfile $path]} {
        set found [lmap dir [glob -nocomplain -types d -directory [file join $run spec] *] {
            file tail $dir
        }]
        return -code error "$path is missing (benches under spec: [join [lsort $found] {, }])"
    }
    set channel [open $path r]
    set log [read $channel]
    close $channel
    if {[catch {dahcorr::bit_weights [dict get [dahcorr::cdac_weights $log] bits]} weights]} {
        return -code error "$path: $weights"
    }
    return $weights
}

proc ::dnl::weight_parameters {weights} {
    set result {}
    set bit 0
    foreach weight $weights {
        lappend result WEIGHT_$bit $weight
        incr bit
    }
    return $result
}

# Ramp and code density

proc ::dnl::ramp {peak range steps} {
    # X from -peak to +peak in steps, Y at +peak, chop off
    set lines {}
    for {set k 0} {$k <= $steps} {incr k} {
        set x [expr {$peak * (2.0 * $k / $steps - 1.0)}]
        set sign [expr {$x > 0 ? 1 : ($x < 0 ? -1 : 0)}]
        lappend lines [format "r%d_%d %d %d 0 %.9f %.9f" $range $k $sign $range $x $peak]
    }
    return [join $lines \n]\n
}

proc ::dnl::code_density {codes least} {
    # DNL of each inner code from a ramp's histogram, the first and last codes being cut by the
    # ramp's ends, and the INL at the lower transition of each inner code as the sum of the DNL
    # below it, so zero at both ends. Returns the inner codes, their DNL and INL, the worst of
    # each with its sign and code, and the count of inner codes that never came.
    foreach code $codes {
        if {![string is entier -strict $code]} {
            return -code error "code \"$code\" is not an integer"
        }
    }
    if {[llength $codes] == 0} {
        return -code error "no codes"
    }
    set first [tcl::mathfunc::min {*}$codes]
    set last [tcl::mathfunc::max {*}$codes]
    if {$last - $first < 3} {
        return -code error "codes $first to $last, at least two inner codes needed"
    }
    for {set c $first} {$c <= $last} {incr c} {
        set count($c) 0
    }
    foreach code $codes {
        incr count($code)
    }

    set inner {}
    set total 0
    for {set c [expr {$first + 1}]} {$c < $last} {incr c} {
        lappend inner $c
        incr total $count($c)
    }
    set mean [expr {double($total) / [llength $inner]}]
    if {$mean < $least} {
        return -code error [format "%.1f frames a code, at least %d needed" $mean $least]
    }

    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    set worst_dnl 0.0
    set worst_inl 0.0
    set dnl_code [lindex $inner 0]
    set inl_code [lindex $inner 0]
    foreach c $inner {
        lappend inl $sum
        if {abs($sum) > abs($worst_inl)} {
            set worst_inl $sum
            set inl_code $c
        }
        set step [expr {$count($c) / $mean - 1.0}]
        lappend dnl $step
        if {abs($step) > abs($worst_dnl)} {
            set worst_dnl $step
            set dnl_code $c
        }
        if {$count($c) == 0} {
            incr missing
        }
        set sum [expr {$sum + $step}]
    }
    return [dict create codes $inner dnl $dnl inl $inl dnl_worst $worst_dnl dnl_code $dnl_code \
        inl_worst $worst_inl inl_code $inl_code missing $missing]
}

proc ::dnl::difference {density reference key} {
    # The worst of one curve less a reference's at the codes that both hold, with its sign
    foreach c [dict get $reference codes] value [dict get $reference $key] {
        set base($c) $value
    }
    set worst 0.0
    set common 0
    foreach c [dict get $density codes] value [dict get $density $key] {
        if {[info exists base($c)]} {
            incr common
            set d [expr {$value - $base($c)}]
            if {abs($d) > abs($worst)} {
                set worst $d
            }
        }
    }
    if {$common == 0} {
        return -code error "no code in common with the reference"
    }
    return $worst
}

# Figures and plot

proc ::dnl::main {run bench label} {
    variable root
    variable corners
    variable peaks
    variable steps
    variable least_density
    variable parameters

    # Weights, all read before anything runs
    set sets [list ideal [weight_parameters {1 2 4 8 16 32 64 128 256 512}]]
    if {$run ne ""} {
        if {![file isdirectory $run]} {
            return -code error "$run is not a folder"
        }
        foreach corner $corners {
            lappend sets $corner [weight_parameters [corner_weights $run $bench $corner]]
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        return -code error "gnuplot is not installed (tools/plots.sh installs it)"
    }

    # Model runs, two at a time
    set dir [file join $root build dnl]
    file delete -force $dir
    set jobs {}
    foreach {name weights} $sets {
        foreach peak $peaks range {0 1} {
            lappend jobs $name $range $peak $weights
        }
    }
    set running {}
    set results [dict create]
    foreach {name range peak weights} $jobs {
        if {[llength $running] == 4} {
            set running [lassign $running key job]
            dict set results $key [dahcorr::finish_model $job]
        }
        set model_dir [file join $dir ${name}_$range]
        file mkdir $model_dir
        lappend running [list $name $range] [dahcorr::start_model $root $model_dir \
            [dict merge $parameters $weights] [ramp $peak $range $steps]]
    }
    foreach {key job} $running {
        dict set results $key [dahcorr::finish_model $job]
    }

    # Code density
    set figures {}
    foreach {name weights} $sets {
        foreach range {0 1} range_name {low high} {
            set codes [lmap frame [dict get $results [list $name $range]] {dict get $frame code}]
            if {[catch {code_density $codes $least_density} density]} {
                return -code error "$name, $range_name range: $density"
            }
            set curve($name,$range) $density
            set prefix ${name}_$range_name
            lappend figures ${prefix}_dnl_lsb [dict get $density dnl_worst] \
                ${prefix}_dnl_code [dict get $density dnl_code] \
                ${prefix}_inl_lsb [dict get $density inl_worst] \
                ${prefix}_inl_code [dict get $density inl_code] \
                ${prefix}_missing_codes [dict get $density missing]
            if {$name ne "ideal"} {
                lappend figures ${prefix}_dnl_weights_lsb \
                    [difference $density $curve(ideal,$range) dnl] \
                    ${prefix}_inl_weights_lsb [difference $density $curve(ideal,$range) inl]
            }
        }
    }

    # Plot of the low range
    set plot(dnl) {}
    set plot(inl) {}
    set colours {#808080 #1f60b0 #209040 #c03020}
    foreach {name weights} $sets {
        set colours [lassign $colours colour]
        set rows [lmap c [dict get $curve($name,0) codes] d [dict get $curve($name,0) dnl] \
            i [dict get $curve($name,0) inl] {format "%d %.6f %.6f" $c $d $i}]
        plots::write [file join $dir $name.dat] [join $rows \n]\n
        set title [expr {$name eq "ideal" ? "ideal weights" : "$name weights"}]
        foreach key {dnl inl} column {2 3} {
            lappend plot($key) "'$name.dat' using 1:$column with lines lw 1 lc rgb '$colour'\
                title [plots::quote $title]"
        }
    }
    set source "model at its tt parameters without comparator noise, X ramp of [expr {$steps + 1}] frames"
    set weights "ideal weights"
    if {$run ne ""} {
        append weights " and those of run $label"
    }
    set script "set multiplot layout 2,1 title [plots::quote "Converter DNL and INL by code density,\
        low range" $source $weights]\n"
    append script "unset key\nset xlabel 'Code (LSB)'\n"
    append script "set ylabel 'DNL (LSB)'\nplot [join $plot(dnl) {, }]\n"
    append script "set key right top samplen 1\nset ylabel 'INL (LSB)'\nplot [join $plot(inl) {, }]\n"
    append script "unset multiplot\n"
    set png [plots::gnuplot $dir dnl $script]

    foreach {figure value} $figures {
        if {[string is entier -strict $value]} {
            puts "$figure = $value"
        } else {
            puts [format "%s = %.4f" $figure $value]
        }
    }
    if {$run ne ""} {
        file copy -force $png [file join $root doc dnl.png]
        puts "doc/dnl.png"
    } else {
        puts $png
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tools/dnl.tcl ?--run FOLDER? ?--bench NAME? ?--label TEXT?"
    set options [dict create --run "" --bench weights --label ""]
    if {[llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            puts stderr $usage
            exit 2
        }
        dict set options $option $value
    }
    dict with options {}
    if {${--label} eq ""} {
        set --label [file tail [file normalize ${--run}]]
    }
    if {[catch {dnl::main ${--run} ${--bench} ${--label}} message]} {
        puts stderr "dnl: $message"
        exit 1
    }
}
