# Measurements shared by the post scripts and their tests

namespace eval ::dahcorr {
    variable boltzmann 1.380649e-23
    variable euler 0.57721566490153286061
    variable pi 3.14159265358979323846
}

# Input checks

proc ::dahcorr::number {value {what value}} {
    # Only plain decimals pass: Tcl alone would also take hex, Inf, NaN and padded text.
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        return -code error "$what \"$value\" is not a number"
    }
    set x [scan $value %g]
    if {!(abs($x) <= 1.7976931348623157e308)} {
        return -code error "$what \"$value\" is out of range"
    }
    return $x
}

proc ::dahcorr::numbers {values what} {
    if {[catch {llength $values} count]} {
        return -code error "$what is not a list"
    }
    set result {}
    foreach value $values {
        lappend result [number $value $what]
    }
    return $result
}

proc ::dahcorr::positive {value what} {
    set x [number $value $what]
    if {$x <= 0} {
        return -code error "$what $value is not positive"
    }
    return $x
}

proc ::dahcorr::xy_points {xs ys} {
    set xs [numbers $xs X]
    set ys [numbers $ys Y]
    if {[llength $xs] != [llength $ys]} {
        return -code error "[llength $xs] X against [llength $ys] Y"
    }
    if {[llength $xs] < 3} {
        return -code error "[llength $xs] points, at least 3 needed"
    }
    set first [lindex $xs 0]
    set spread 0
    foreach x $xs {
        if {$x != $first} {
            set spread 1
            break
        }
    }
    if {!$spread} {
        return -code error "all X are equal"
    }
    return [list $xs $ys]
}

# Logic levels and codes

proc ::dahcorr::bit_of {volts supply} {
    set v [number $volts voltage]
    set s [positive $supply supply]
    if {$v > 0.8 * $s} {
        return 1
    }
    if {$v < 0.2 * $s} {
        return 0
    }
    return -code error "$volts V is neither high nor low on a $supply V supply"
}

proc ::dahcorr::code_of {bits} {
    if {[catch {llength $bits} count] || $count != 10} {
        return -code error "\"$bits\" is not ten bits"
    }
    set code 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            return -code error "\"$bit\" is not a bit"
        }
        set code [expr {2 * $code + $bit}]
    }

    # two's complement
    if {$code >= 512} {
        incr code -1024
    }
    return $code
}

# Line fit and nonlinearity

proc ::dahcorr::best_fit {xs ys} {
    lassign [xy_points $xs $ys] xs ys
    set n [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

proc ::dahcorr::full_scale {xs ys} {
    lassign [best_fit $xs $ys] slope intercept
    set xs [numbers $xs X]
    set peak 0.0
    foreach x $xs {
        set peak [expr {max($peak, abs($x))}]
    }

    # A symmetric sweep has two peaks. The smaller value of the line is taken,
    # so an offset never enlarges the full scale; a tie goes to the positive peak.
    set value {}
    foreach x $xs {
        if {abs($x) < $peak * (1 - 1e-9)} {
            continue
        }
        set fit [expr {$slope * $x + $intercept}]
        if {$value eq "" || abs($fit) < abs($value) * (1 - 1e-9)
                || (abs($fit) <= abs($value) * (1 + 1e-9) && $x > $chosen)} {
            set chosen $x
            set value $fit
        }
    }
    return $value
}

proc ::dahcorr::nonlinearity_pct {xs ys} {
    lassign [best_fit $xs $ys] slope intercept
    set scale [full_scale $xs $ys]
    if {$scale == 0} {
        return -code error "full scale is zero"
    }
    set worst 0.0
    foreach x [numbers $xs X] y [numbers $ys Y] {
        set worst [expr {max($worst, abs($y - $slope * $x - $intercept))}]
    }
    return [expr {100.0 * $worst / abs($scale)}]
}

# Sine and cosine integrals

proc ::dahcorr::sine_cosine_integrals {x} {
    # Returns Si(x) and Cin(x) = gamma + ln(x) - Ci(x), for x >= 0.
    variable euler
    variable pi
    set x [expr {double($x)}]
    if {$x <= 2.0} {
        set odd $x
        set si $x
        set cin 0.0
        for {set j 1} {$j < 60} {incr j} {
            set even [expr {$odd * $x / (2 * $j)}]
            set cin [expr {$cin + $even / (2 * $j)}]
            set odd [expr {-$even * $x / (2 * $j + 1)}]
            set si [expr {$si + $odd / (2 * $j + 1)}]
            if {abs($odd) <= 1e-17 * abs($si) && abs($even) <= 1e-17 * abs($cin)} {
                break
            }
        }
        return [list $si $cin]
    }

    # Continued fraction for E1(ix), modified Lentz
    set b_re 1.0
    set b_im $x
    set c_re 1e300
    set c_im 0.0
    set den [expr {$b_re * $b_re + $b_im * $b_im}]
    set d_re [expr {$b_re / $den}]
    set d_im [expr {-$b_im / $den}]
    set h_re $d_re
    set h_im $d_im
    for {set i 2} {$i < 10000} {incr i} {
        set a [expr {-(($i - 1.0) ** 2)}]
        set b_re [expr {$b_re + 2.0}]
        set t_re [expr {$a * $d_re + $b_re}]
        set t_im [expr {$a * $d_im + $b_im}]
        set den [expr {$t_re * $t_re + $t_im * $t_im}]
        set d_re [expr {$t_re / $den}]
        set d_im [expr {-$t_im / $den}]
        set den [expr {$c_re * $c_re + $c_im * $c_im}]
        set c_re [expr {$b_re + $a * $c_re / $den}]
        set c_im [expr {$b_im - $a * $c_im / $den}]
        set del_re [expr {$c_re * $d_re - $c_im * $d_im}]
        set del_im [expr {$c_re * $d_im + $c_im * $d_re}]
        set t_re [expr {$h_re * $del_re - $h_im * $del_im}]
        set h_im [expr {$h_re * $del_im + $h_im * $del_re}]
        set h_re $t_re
        if {abs($del_re - 1.0) + abs($del_im) < 1e-16} {
            break
        }
    }
    set cos [expr {cos($x)}]
    set sin [expr {sin($x)}]
    set e_re [expr {$cos * $h_re + $sin * $h_im}]
    set e_im [expr {$cos * $h_im - $sin * $h_re}]
    set ci [expr {-$e_re}]
    set si [expr {$pi / 2 + $e_im}]
    return [list $si [expr {$euler + log($x) - $ci}]]
}

proc ::dahcorr::sinc_moments {u} {
    # P2(u) = integral 0..u of sin^2 t / t^2, P1(u) = integral 0..u of sin^2 t / t
    lassign [sine_cosine_integrals [expr {2.0 * $u}]] si cin
    return [list [expr {$si - sin($u) ** 2 / $u}] [expr {$cin / 2.0}]]
}

# Noise through the window

proc ::dahcorr::window_noise {freqs density window} {
    variable pi
    set freqs [numbers $freqs frequency]
    set density [numbers $density density]
    set window [positive $window "window length"]
    if {[llength $freqs] != [llength $density]} {
        return -code error "[llength $freqs] frequencies against [llength $density] densities"
    }
    if {[llength $freqs] < 2} {
        return -code error "[llength $freqs] frequencies, at least 2 needed"
    }
    set last 0.0
    foreach f $freqs {
        if {$f <= $last} {
            return -code error "frequency $f is not positive and increasing"
        }
        set last $f
    }
    foreach d $density {
        if {$d < 0} {
            return -code error "density $d is negative"
        }
    }

    # Sub-grid
    # The power spectrum is taken as a power law between the given points, so white
    # and 1/f^n noise need no fine grid. Pieces of 2% in frequency follow that law
    # within 3e-4 up to 1/f^2, and the sinc^2 weight is integrated exactly on each.
    set nodes {}
    set powers {}
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] \
            d1 [lrange $density 0 end-1] d2 [lrange $density 1 end] {
        set p1 [expr {$d1 * $d1}]
        set p2 [expr {$d2 * $d2}]
        set pieces 1
        if {$p1 > 0 && $p2 > 0 && $p1 != $p2} {
            set pieces [expr {max(1, int(ceil(log($f2 / $f1) / log(1.02))))}]
        }
        for {set k 0} {$k < $pieces} {incr k} {
            set r [expr {double($k) / $pieces}]
            lappend nodes [expr {$f1 * ($f2 / $f1) ** $r}]
            if {$pieces == 1} {
                lappend powers $p1
            } else {
                lappend powers [expr {$p1 * ($p2 / $p1) ** $r}]
            }
        }
    }
    lappend nodes [lindex $freqs end]
    lappend powers [expr {[lindex $density end] ** 2}]

    # Product trapezoid
    # Power linear in f on each piece: integral (a + b f) sinc^2(pi f T) df
    # = (1 / pi T) (a dP2 + b / (pi T) dP1) with u = pi f T.
    set scale [expr {$pi * $window}]
    set moments {}
    foreach f $nodes {
        lappend moments [sinc_moments [expr {$scale * $f}]]
    }
    set sum 0.0
    foreach f1 [lrange $nodes 0 end-1] f2 [lrange $nodes 1 end] \
            p1 [lrange $powers 0 end-1] p2 [lrange $powers 1 end] \
            m1 [lrange $moments 0 end-1] m2 [lrange $moments 1 end] {
        set b [expr {($p2 - $p1) / ($f2 - $f1)}]
        set a [expr {$p1 - $b * $f1}]
        lassign $m1 q1 r1
        lassign $m2 q2 r2
        set sum [expr {$sum + ($a * ($q2 - $q1) + $b / $scale * ($r2 - $r1)) / $scale}]
    }
    return [expr {sqrt(max($sum, 0.0))}]
}

# Reset noise and sums

proc ::dahcorr::ktc_input {kelvin total_cap input_cap} {
    variable boltzmann
    set kelvin [positive $kelvin temperature]
    set total_cap [positive $total_cap "total capacitance"]
    set input_cap [positive $input_cap "input capacitance"]
    return [expr {sqrt(2.0 * $boltzmann * $kelvin * $total_cap) / $input_cap}]
}

proc ::dahcorr::ktc_voltage {kelvin cap} {
    variable boltzmann
    set kelvin [positive $kelvin temperature]
    set cap [positive $cap capacitance]
    return [expr {sqrt($boltzmann * $kelvin / $cap)}]
}

proc ::dahcorr::integrator_gain {gm g_out window cap} {
    # Top-plate volts per volt of X held over the window: gm tau (1 - exp(-T / tau)) / C with
    # tau = C / g_out, the leak of the cell's output conductance included
    set gm [positive $gm transconductance]
    set g_out [number $g_out "output conductance"]
    set window [positive $window "window length"]
    set cap [positive $cap capacitance]
    if {$g_out < 0} {
        return -code error "output conductance $g_out is negative"
    }
    set ratio [expr {$g_out * $window / $cap}]
    if {$ratio < 1e-9} {
        return [expr {$gm * $window / $cap}]
    }
    return [expr {$gm * $window / $cap * (1.0 - exp(-$ratio)) / $ratio}]
}

proc ::dahcorr::latch_noise {freqs density cap vtn current gm} {
    # Input noise of a StrongARM's integration phase. The pair's drain currents are integrated
    # on the drain capacitance until the drains have fallen by the threshold of the
    # cross-coupled devices, t = Cp V_Tn / I, so the differential current noise is averaged
    # over t (sinc^2 weight) and referred to the input by gm. For white noise this is
    # 4 k T gamma (I / gm) / (Cp V_Tn). Returns the rms input noise and t.
    set cap [positive $cap "drain capacitance"]
    set vtn [positive $vtn threshold]
    set current [positive $current "drain current"]
    set gm [positive $gm transconductance]
    set time [expr {$cap * $vtn / $current}]
    return [list [expr {[window_noise $freqs $density $time] / $gm}] $time]
}

proc ::dahcorr::level_error {targets reached} {
    # Largest distance of a reached level from its target, over the targets' names
    if {[catch {dict size $targets} count] || $count == 0} {
        return -code error "no target levels"
    }
    if {[catch {dict size $reached}]} {
        return -code error "reached levels are not name and value pairs"
    }
    set worst 0.0
    dict for {name target} $targets {
        if {![dict exists $reached $name]} {
            return -code error "no level of $name"
        }
        set distance [expr {abs([number [dict get $reached $name] $name] - [number $target $name])}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

proc ::dahcorr::rss {args} {
    if {[llength $args] == 0} {
        return -code error "nothing to sum"
    }
    set sum 0.0
    foreach x [numbers $args term] {
        set sum [expr {$sum + $x * $x}]
    }
    return [expr {sqrt($sum)}]
}

# Simulator logs

proc ::dahcorr::log_faults {log} {
    # ngspice falls back from Newton to dynamic gmin, true gmin and source stepping, and
    # then to a transient ramp of the sources. An operating point counts only where one of
    # these reports success before the next search starts or the log ends. Any other line
    # naming an error, a failure, a missing vector or a redefined subcircuit is a fault.
    set faults {}
    set searching 0
    set number 0
    foreach line [split $log \n] {
        incr number
        set text [string trim $line]
        if {[regexp {^Note: Starting dynamic gmin stepping$} $text]} {
            if {$searching} {
                lappend faults "line $searching: no operating point was found"
            }
            set searching $number
        } elseif {[regexp {^Warning: (Dynamic gmin|True gmin|[Ss]ource) stepping failed$} $text]} {
            if {!$searching} {
                lappend faults "line $number: $text"
            }
        } elseif {[regexp -nocase {stepping completed$|^Note: Transient op finished successfully$} $text]} {
            set searching 0
        } elseif {[regexp {[Ee]rror|no such vector|failed|redefinition} $text]} {
            lappend faults "line $number: $text"
        }
    }
    if {$searching} {
        lappend faults "line $searching: no operating point was found"
    }
    return $faults
}

# Data files

proc ::dahcorr::data_file {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        return -code error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        return -code error "SIGNOFF_DIR $env(SIGNOFF_DIR) is not a folder"
    }
    set path [file join $env(SIGNOFF_DIR) $name]
    if {![file isfile $path]} {
        return -code error "$path is missing"
    }
    return $path
}

proc ::dahcorr::read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend lines $number $fields
        }
    }
    if {![llength $lines]} {
        return -code error "[file tail $path] is empty"
    }
    return $lines
}

proc ::dahcorr::read_columns {path count} {
    set rows {}
    foreach {number fields} [read_lines $path] {
        set where "[file tail $path] line $number"
        if {[llength $fields] != $count} {
            return -code error "$where: [llength $fields] fields, $count expected"
        }
        if {[catch {numbers $fields field} row]} {
            return -code error "$where: $row"
        }
        lappend rows $row
    }
    return $rows
}

proc ::dahcorr::read_codes {path} {
    set names {valid b9 b8 b7 b6 b5 b4 b3 b2 b1 b0}
    set frames {}
    foreach {number fields} [read_lines $path] {
        set where "[file tail $path] line $number"
        if {[llength $fields] != 14} {
            return -code error "$where: [llength $fields] fields, 14 expected"
        }
        lassign $fields label sign supply
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.-]*$} $label]} {
            return -code error "$where: label \"$label\" is not a word"
        }
        if {[catch {
            set sign [number $sign sign]
            if {$sign != 1 && $sign != -1 && $sign != 0} {
                error "sign $sign is not +1, -1 or 0"
            }
            set supply [positive $supply supply]
            set bits {}
            foreach name $names volts [lrange $fields 3 end] {
                if {[catch {bit_of $volts $supply} bit]} {
                    error "$name: $bit"
                }
                lappend bits $bit
            }
            if {[lindex $bits 0] != 1} {
                error "valid is low"
            }
            set code [code_of [lrange $bits 1 end]]
        } message]} {
            return -code error "$where: $message"
        }
        lappend frames [dict create line $number label $label \
            sign [expr {int($sign)}] supply $supply code $code]
    }
    return $frames
}

proc ::dahcorr::labelled_codes {path labels} {
    # The frames of a codes file by label, each label once and every one present
    set found [dict create]
    foreach frame [read_codes $path] {
        set label [dict get $frame label]
        set where "[file tail $path] line [dict get $frame line]"
        if {$label ni $labels} {
            return -code error "$where: unknown label $label"
        }
        if {[dict exists $found $label]} {
            return -code error "$where: label $label repeated"
        }
        dict set found $label $frame
    }
    foreach label $labels {
        if {![dict exists $found $label]} {
            return -code error "[file tail $path] has no $label frame"
        }
    }
    return $found
}

proc ::dahcorr::single_code {path} {
    set frames [read_codes $path]
    if {[llength $frames] != 1} {
        return -code error "[file tail $path] has [llength $frames] frames, one expected"
    }
    return [dict get [lindex $frames 0] code]
}

# SAR settling at the strobes

proc ::dahcorr::read_trials {path} {
    # A line per trial: frame, clock k, the settled top plate, preamp input (top less hold)
    # and output (outp less outn), and the top plate and preamp output at the strobe less
    # their settled values. Each frame has the ten trials at k = 49 to 58, in order.
    set name [file tail $path]
    set frames {}
    set trials {}
    foreach {number fields} [read_lines $path] {
        set where "$name line $number"
        if {[llength $fields] != 7} {
            return -code error "$where: [llength $fields] fields, 7 expected"
        }
        lassign $fields frame clock
        if {![string is digit -strict $frame] || ![string is digit -strict $clock]} {
            return -code error "$where: frame \"$frame\" and clock \"$clock\" are not counts"
        }
        scan $frame %d frame
        scan $clock %d clock
        if {[catch {numbers [lrange $fields 2 end] voltage} volts]} {
            return -code error "$where: $volts"
        }
        if {![llength $trials]} {
            if {[dict exists $frames $frame]} {
                return -code error "$where: frame $frame again"
            }
            set current $frame
        } elseif {$frame != $current} {
            return -code error "$where: frame $frame before frame $current has ten trials"
        }
        set expected [expr {49 + [llength $trials]}]
        if {$clock != $expected} {
            return -code error "$where: trial at clock $clock, $expected expected"
        }
        lappend trials $volts
        if {[llength $trials] == 10} {
            dict set frames $frame $trials
            set trials {}
        }
    }
    if {[llength $trials]} {
        return -code error "$name ends after [llength $trials] trials of frame $current"
    }
    return $frames
}

proc ::dahcorr::settling {frames {linear 0.01}} {
    # frames: frame number and its ten trials, as read_trials returns them. linear is the
    # greatest settled preamp input, in volts, that counts as small signal.
    if {![dict size $frames]} {
        return -code error "no frame of trials"
    }

    # LSB from the settled DAC steps
    # The DAC moves by 2^(58 - k) LSB, up or down, at clock k = 50 to 58. The steps are
    # fitted to those weights through zero, so the MSB trial carries three quarters.
    set step_sum 0.0
    set weight_sum 0.0
    dict for {frame trials} $frames {
        for {set i 1} {$i < 10} {incr i} {
            set weight [expr {2 ** (9 - $i)}]
            set step [expr {abs([lindex $trials $i 0] - [lindex $trials $i-1 0])}]
            set step_sum [expr {$step_sum + $step * $weight}]
            set weight_sum [expr {$weight_sum + $weight * $weight}]
        }
    }
    set lsb [expr {$step_sum / $weight_sum}]
    if {!($lsb > 0)} {
        return -code error "the settled top plate does not step"
    }

    # Steps against their weights
    # A step off its weight by more than 5% and half an LSB means a garbled sample or a
    # DAC that is not binary, and the LSB would mean nothing.
    dict for {frame trials} $frames {
        for {set i 1} {$i < 10} {incr i} {
            set weight [expr {2 ** (9 - $i)}]
            set step [expr {abs([lindex $trials $i 0] - [lindex $trials $i-1 0]) / $lsb}]
            if {abs($step - $weight) > 0.05 * $weight + 0.5} {
                return -code error [format \
                    "frame %d clock %d: the top plate steps %.2f LSB, %d expected" \
                    $frame [expr {49 + $i}] $step $weight]
            }
        }
    }

    # Preamp gain
    # A line is fitted to the settled outputs of the small-signal trials, and its intercept
    # takes up the preamp's offset. At slow_cold the gain holds within 1% up to 20 mV, so
    # the default of 10 mV keeps well inside the linear range.
    set inputs {}
    set outputs {}
    dict for {frame trials} $frames {
        foreach trial $trials {
            lassign $trial top input output
            if {abs($input) <= $linear} {
                lappend inputs $input
                lappend outputs $output
            }
        }
    }
    if {[llength $inputs] < 3} {
        return -code error "[llength $inputs] trials settle within $linear V at the preamp input,\
            at least 3 needed for its gain"
    }
    if {[catch {best_fit $inputs $outputs} fit]} {
        return -code error "preamp gain: $fit"
    }
    set gain [lindex $fit 0]
    if {!($gain > 0)} {
        return -code error "preamp gain $gain is not positive"
    }

    # Worst strobes
    # The preamp's error is referred to its input only on the small-signal trials. With a
    # large input it is limited, its output still drifts after power-up at k = 48, and no
    # gain refers that to its input; nor can so small a drift turn such a decision.
    set top_worst -1
    set preamp_worst -1
    set preamp_all 0.0
    dict for {frame trials} $frames {
        set clock 49
        foreach trial $trials {
            lassign $trial top input output top_error output_error
            set top_error [expr {abs($top_error) / $lsb}]
            set preamp_error [expr {abs($output_error) / $gain / $lsb}]
            if {$top_error > $top_worst} {
                set top_worst $top_error
                set top_at [list $frame $clock]
            }
            if {abs($input) <= $linear && $preamp_error > $preamp_worst} {
                set preamp_worst $preamp_error
                set preamp_at [list $frame $clock]
            }
            set preamp_all [expr {max($preamp_all, $preamp_error)}]
            incr clock
        }
    }

    return [dict create lsb $lsb gain $gain strobes [llength $inputs] \
        top_lsb $top_worst top_frame [lindex $top_at 0] top_clock [lindex $top_at 1] \
        preamp_lsb $preamp_worst preamp_frame [lindex $preamp_at 0] \
        preamp_clock [lindex $preamp_at 1] preamp_all_lsb $preamp_all]
}

# Post-script wrapper

proc ::dahcorr::post {name body} {
    # The figures print only once every check has passed.
    if {[catch {apply [list {} $body ::dahcorr]} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    set text {}
    foreach {figure value} $figures {
        if {![string is double -strict $value] || !(abs($value) <= 1.7976931348623157e308)} {
            puts stderr "$name: $figure is \"$value\", not a finite number"
            exit 1
        }
        if {[string is entier -strict $value]} {
            append text "$figure = $value\n"
        } else {
            append text [format "%s = %.10g\n" $figure $value]
        }
    }
    puts -nonewline $text
    flush stdout
    exit 0
}
