# Datasheet plots from a sign-off run folder

namespace eval ::plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow_cold fast_hot}
    variable samples 30
    variable window 20e-6
    variable peaks {0.15 0.6}
    variable fractions {0.25 0.5 0.75 1 -1}
    variable colours {#7030a0 #1f60b0 #209040 #e08000 #c03020}
    variable parameters {tail_gain kappa_x kappa_y c1_ct_x_low c1_ct_x_high c1_ct_y_low
        c1_ct_y_high i_offset c_window r_out_up r_out_down lsb_per_vref cmp_offset cmp_noise}

    # Bench conditions at tt
    variable conditions {SEED 1 TEMP_C 27 IBIAS 5e-7 VREF 0.5 VDD 1.2}
}

source [file join $::plots::root tcl measure.tcl]
source [file join $::plots::root tcl model.tcl]

# Run files

proc ::plots::need {path} {
    if {![file isfile $path]} {
        return -code error "$path is missing"
    }
    return $path
}

proc ::plots::columns {path count} {
    need $path
    if {[catch {dahcorr::read_columns $path $count} rows]} {
        return -code error "[file dirname $path]: $rows"
    }
    return $rows
}

proc ::plots::read_values {path} {
    # Lines of name = value, other lines skipped
    need $path
    if {[catch {dahcorr::read_lines $path} lines]} {
        return -code error "[file dirname $path]: $lines"
    }
    set values [dict create]
    foreach {number fields} $lines {
        if {[llength $fields] != 3 || [lindex $fields 1] ne "="} {
            continue
        }
        set name [lindex $fields 0]
        if {[dict exists $values $name]} {
            return -code error "$path line $number: $name is given twice"
        }
        dict set values $name [lindex $fields 2]
    }
    return $values
}

proc ::plots::value {values name path} {
    if {![dict exists $values $name]} {
        return -code error "$path has no $name"
    }
    if {[catch {dahcorr::number [dict get $values $name] $name} x]} {
        return -code error "$path: $x"
    }
    return $x
}

proc ::plots::netlist {dirs} {
    # signoff heads the Magic netlist of a drawn cell in cells.spice with this line
    set kinds {}
    foreach dir $dirs {
        set channel [open [need [file join $dir cells.spice]] r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^\* gilbert_core, extracted by Magic$} $text]} {
            lappend kinds extracted
        } elseif {[regexp -line {^\* gilbert_core$} $text]} {
            lappend kinds schematic
        } else {
            return -code error "$dir/cells.spice has no gilbert_core"
        }
    }
    if {[llength [lsort -unique $kinds]] != 1} {
        return -code error "the Gilbert core is extracted in some of $dirs only"
    }
    if {[lindex $kinds 0] eq "extracted"} {
        return "transistors, Gilbert core from its extracted layout, other blocks from their schematics"
    }
    return "transistors, every block from its schematic"
}

proc ::plots::linearity {path} {
    set rows [columns $path 2]
    if {[llength $rows] < 11} {
        return -code error "$path has [llength $rows] levels, at least 11 needed"
    }
    set xs {}
    set ys {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row x y
        if {$x in $xs} {
            return -code error "$path repeats the level $x V"
        }
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}

proc ::plots::offsets {dir count} {
    set found [lsort [glob -nocomplain -tails -directory $dir tt_sample_*]]
    set wanted {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend wanted tt_sample_$n
    }
    if {$found ne [lsort $wanted]} {
        return -code error "$dir holds {$found}, tt_sample_1 to tt_sample_$count expected"
    }
    set codes {}
    foreach name $wanted {
        set path [file join $dir $name post.log]
        set code [value [read_values $path] offset_lsb $path]
        if {$code != round($code)} {
            return -code error "$path: offset_lsb $code is not a code"
        }
        lappend codes [expr {int($code)}]
    }
    return $codes
}

proc ::plots::noise {dir} {
    set freqs {}
    set density {}
    foreach row [columns [file join $dir onoise.txt] 2] {
        lappend freqs [lindex $row 0]
        lappend density [lindex $row 1]
    }
    set path [file join $dir command.log]
    set gain [value [read_values $path] gain $path]
    if {$gain <= 0} {
        return -code error "$path: gain $gain is not positive"
    }
    return [list $freqs $density $gain]
}

proc ::plots::model_parameters {path} {
    variable parameters
    variable conditions
    set values [read_values $path]
    set result [dict create]
    foreach name $parameters {
        dict set result [string toupper $name] [value $values $name $path]
    }
    return [dict merge $result $conditions]
}

# Curves

proc ::plots::residuals {xs ys} {
    # Deviation from the least-squares line in percent of full scale
    lassign [dahcorr::best_fit $xs $ys] slope intercept
    set scale [dahcorr::full_scale $xs $ys]
    if {$scale == 0} {
        return -code error "full scale is zero"
    }
    return [lmap x $xs y $ys {expr {100.0 * ($y - $slope * $x - $intercept) / abs($scale)}}]
}

proc ::plots::histogram {codes} {
    # Samples in 1 LSB bins from the least code to the greatest
    if {![llength $codes]} {
        return -code error "no codes"
    }
    foreach code $codes {
        if {![regexp {^[+-]?[0-9]+$} $code]} {
            return -code error "code \"$code\" is not an integer"
        }
    }
    set codes [lmap code $codes {scan $code %d}]
    set counts [dict create]
    for {set c [tcl::mathfunc::min {*}$codes]} {$c <= [tcl::mathfunc::max {*}$codes]} {incr c} {
        dict set counts $c 0
    }
    foreach code $codes {
        dict incr counts $code
    }
    return $counts
}

proc ::plots::mean_sigma {values} {
    # Sample sigma, over n - 1, as the offset row takes it
    set values [dahcorr::numbers $values value]
    set n [llength $values]
    if {$n < 2} {
        return -code error "$n values, at least 2 needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

proc ::plots::noise_curves {freqs density gain window {steps 1}} {
    # Rows of frequency, density at X and density at X times |sinc(pi f T)|. Each interval is
    # split into steps on a log grid, with the density a power law between the given points,
    # so that the window's lobes show above the first null.
    set freqs [dahcorr::numbers $freqs frequency]
    set density [dahcorr::numbers $density density]
    set gain [dahcorr::positive $gain gain]
    set window [dahcorr::positive $window "window length"]
    if {[llength $freqs] != [llength $density] || [llength $freqs] < 2} {
        return -code error "[llength $freqs] frequencies against [llength $density] densities"
    }
    set last 0.0
    foreach f $freqs d $density {
        if {$f <= $last || $d < 0} {
            return -code error "frequency $f or density $d out of order"
        }
        set last $f
    }

    set points {}
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] \
            d1 [lrange $density 0 end-1] d2 [lrange $density 1 end] {
        for {set k 0} {$k < $steps} {incr k} {
            set r [expr {double($k) / $steps}]
            set d [expr {$d1 > 0 && $d2 > 0 ? $d1 * ($d2 / $d1) ** $r : $d1 + ($d2 - $d1) * $r}]
            lappend points [expr {$f1 * ($f2 / $f1) ** $r}] $d
        }
    }
    lappend points [lindex $freqs end] [lindex $density end]

    set rows {}
    foreach {f d} $points {
        set u [expr {$dahcorr::pi * $f * $window}]
        lappend rows [list $f [expr {$d / $gain}] [expr {abs(sin($u) / $u) * $d / $gain}]]
    }
    return $rows
}

proc ::plots::transfer_stimulus {peaks fractions steps} {
    # Lines "label sign range chop x y": X over its range at each Y, low range first, chop off
    set lines {}
    foreach peak $peaks range {0 1} {
        foreach fraction $fractions {
            set y [format %.6f [expr {$fraction * $peak}]]
            for {set k 0} {$k <= $steps} {incr k} {
                set x [format %.6f [expr {$peak * (2.0 * $k / $steps - 1.0)}]]
                set product [expr {$x * $y}]
                set sign [expr {$product > 0 ? 1 : ($product < 0 ? -1 : 0)}]
                lappend lines "r${range}_${k} $sign $range 0 $x $y"
            }
        }
    }
    return [join $lines \n]\n
}

# gnuplot

proc ::plots::quote {args} {
    # A gnuplot string, one line for each argument
    set lines [lmap line $args {string map {\\ \\\\ \" \\\"} $line}]
    return "\"[join $lines {\n}]\""
}

proc ::plots::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::plots::gnuplot {dir name script} {
    # The PNG is left in dir
    set png [file join $dir $name.png]
    file delete $png
    set head "set terminal pngcairo size 640,400 font 'sans,9' noenhanced\n"
    append head "set output [quote $png]\ncd [quote $dir]\nset grid lc rgb '#dddddd'\n"
    write [file join $dir $name.gp] $head$script
    # A warning counts as a failure: gnuplot warns when it skips data it cannot read.
    set failed [catch {exec gnuplot [file join $dir $name.gp] >& [file join $dir $name.log]}]
    set channel [open [file join $dir $name.log] r]
    set log [string trim [read $channel]]
    close $channel
    if {$failed || $log ne ""} {
        return -code error "gnuplot failed on $dir/$name.gp: $log"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        return -code error "gnuplot wrote no $name.png"
    }
    return $png
}

# Plots

proc ::plots::main {run label model_run} {
    variable root
    variable corners
    variable samples
    variable window
    variable peaks
    variable fractions
    variable colours

    if {![file isdirectory $run]} {
        return -code error "$run is not a folder"
    }
    if {![regexp {^[[:print:]]+$} $label]} {
        return -code error "the label must be printable text"
    }

    # Inputs, all read before anything is written
    set dirs {}
    foreach corner $corners {
        set path [file join $run spec linearity $corner linearity.txt]
        lassign [linearity $path] xs ys
        set deviation($corner) [lmap x $xs r [residuals $xs $ys] {
            format "%.6g %.6g" [expr {1e3 * $x}] $r
        }]
        set worst($corner) [dahcorr::nonlinearity_pct $xs $ys]
        lappend dirs [file dirname $path]
    }
    set origin(linearity) [netlist $dirs]

    set codes [offsets [file join $run spec offset] $samples]
    lassign [mean_sigma $codes] mean sigma
    set bins {}
    dict for {code count} [histogram $codes] {
        lappend bins "$code $count"
    }
    set origin(offset) [netlist [glob -directory [file join $run spec offset] tt_sample_*]]

    set dirs {}
    foreach corner $corners {
        lappend dirs [file join $run spec noise $corner]
        lassign [noise [lindex $dirs end]] freqs density gain
        set rms($corner) [expr {1e6 * [dahcorr::window_noise $freqs $density $window] / $gain}]
        set spectrum($corner) [lmap row [noise_curves $freqs $density $gain $window 10] {
            format "%.6g %.6g %.6g" {*}$row
        }]
    }
    set origin(noise) [netlist $dirs]

    set parameters [model_parameters [file join $model_run spec model tt command.log]]
    if {[auto_execok gnuplot] eq ""} {
        return -code error "gnuplot is not installed (tools/plots.sh installs it)"
    }

    # Data
    set dir [file join $root build plots]
    file delete -force $dir
    file mkdir [file join $dir model]
    foreach corner $corners {
        write [file join $dir nonlinearity_$corner.dat] [join $deviation($corner) \n]\n
        write [file join $dir noise_$corner.dat] [join $spectrum($corner) \n]\n
    }
    write [file join $dir offset.dat] [join $bins \n]\n

    # Model, X over each range at each Y
    set steps 20
    if {[catch {dahcorr::run_model $root [file join $dir model] $parameters \
            [transfer_stimulus $peaks $fractions $steps]} frames]} {
        return -code error "model in $dir/model: $frames"
    }
    foreach peak $peaks range {0 1} name {low high} {
        set blocks {}
        foreach fraction $fractions {
            set block {}
            for {set k 0} {$k <= $steps} {incr k} {
                set frames [lassign $frames frame]
                if {[dict get $frame range] != $range
                        || abs([dict get $frame y] - $fraction * $peak) > 1e-6} {
                    return -code error "model frame [dict get $frame label] is out of order"
                }
                lappend block "[expr {1e3 * [dict get $frame x]}] [dict get $frame code]"
            }
            lappend blocks [join $block \n]
        }
        write [file join $dir $name.dat] [join $blocks \n\n\n]\n
    }
    set model "model, parameters from the block benches at tt"
    if {[file normalize $model_run] ne [file normalize $run]} {
        append model " of run folder [file tail [file normalize $model_run]]"
    }

    # Transfer
    # The key gets a plot of its own below the panels, as wide as the page
    set script "set multiplot title [quote "Output code against X, run $label" $model]\n"
    append script "set xlabel 'X (mV)'\nset ylabel 'Code (LSB)'\nunset key\n"
    append script "set tmargin at screen 0.8\nset bmargin at screen 0.2\n"
    foreach peak $peaks name {low high} title {"Low range, C1b joined" "High range"} left {0.09 0.59} {
        set plot {}
        set key {}
        foreach fraction $fractions index {0 1 2 3 4} colour $colours {
            set style "with points pt 7 ps 0.6 lc rgb '$colour'"
            lappend plot "'$name.dat' index $index $style"
            lappend key "NaN $style title [quote [format %+g $fraction]]"
        }
        append script "set lmargin at screen $left\nset rmargin at screen [expr {$left + 0.39}]\n"
        append script "set title [quote [format "%s, peak %.0f mV" $title [expr {1e3 * $peak}]]]\n"
        append script "plot [join $plot {, }]\n"
    }
    append script "unset border\nunset tics\nunset xlabel\nunset ylabel\nunset title\nunset grid\n"
    append script "set lmargin at screen 0.02\nset rmargin at screen 0.98\n"
    append script "set tmargin at screen 0.1\nset bmargin at screen 0.01\n"
    append script "set key center center horizontal reverse Left samplen 1 title 'Y over its peak'\n"
    append script "set xrange \[0:1\]\nset yrange \[0:1\]\n"
    append script "plot [join $key {, }]\nunset multiplot\n"
    set png(transfer) [gnuplot $dir transfer $script]

    # Nonlinearity
    set plot {}
    foreach corner $corners {
        set title [format "%s, worst %.2f %%" $corner $worst($corner)]
        lappend plot "'nonlinearity_$corner.dat' with linespoints pt 7 ps 0.6 title [quote $title]"
    }
    set script "set title [quote "Deviation from the best-fit line, low range, run $label"\
        $origin(linearity)]\n"
    append script "set xlabel 'X (mV)'\nset ylabel 'Deviation (% of full scale)'\nset key left top\n"
    append script "plot [join $plot {, }]\n"
    set png(nonlinearity) [gnuplot $dir nonlinearity $script]

    # Offset
    set script "set title [quote "Code with the inputs at zero at tt, $samples fixed-seed\
        mismatch samples, run $label" $origin(offset)]\n"
    append script "set xlabel 'Code (LSB)'\nset ylabel 'Samples'\nset yrange \[0:*\]\nset ytics 1\n"
    append script "set boxwidth 1\nset style fill solid 0.5\n"
    append script "set label 1 [quote [format "mean %.1f LSB" $mean] [format "sigma %.1f LSB" $sigma]]\
        at graph 0.03, graph 0.92\n"
    append script "plot 'offset.dat' with boxes lc rgb '#4070a0' notitle\n"
    set png(offset) [gnuplot $dir offset $script]

    # Noise
    set plot {}
    foreach corner $corners colour [lrange $colours 1 3] {
        set title [format "%s windowed, %.0f uV rms" $corner $rms($corner)]
        lappend plot "'noise_$corner.dat' using 1:2 with lines lw 2 lc rgb '$colour' title '$corner'"
        lappend plot "'noise_$corner.dat' using 1:3 with lines lw 0.5 lc rgb '$colour' title [quote $title]"
    }
    set script "set title [quote "Noise density at X, alone and windowed by |sinc(pi f T)| with T = 20 us,\
        run $label" "estimate from .noise at the window operating point" $origin(noise)]\n"
    append script "set logscale xy\nset format xy '%.0s%c'\nset yrange \[1e-8:*\]\n"
    append script "set xlabel 'Frequency (Hz)'\nset ylabel 'Density at X (V/sqrt(Hz))'\n"
    append script "set key left bottom reverse Left samplen 2\n"
    append script "plot [join $plot {, }]\n"
    set png(noise) [gnuplot $dir noise $script]

    # The PNGs reach doc/ only once every plot is made
    foreach name {transfer nonlinearity offset noise} {
        file copy -force $png($name) [file join $root doc $name.png]
        puts "doc/$name.png"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh tools/plots.tcl RUN_FOLDER LABEL ?MODEL_FOLDER?"
        exit 2
    }
    lassign $argv run label model_run
    if {$model_run eq ""} {
        set model_run $run
    }
    if {[catch {plots::main $run $label $model_run} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
