# Block decks, parameters and comparison of the model bench

namespace eval ::dahcorr {}

proc ::dahcorr::thermal_voltage {celsius} {
    variable boltzmann
    set celsius [number $celsius temperature]
    return [expr {$boltzmann * ($celsius + 273.15) / 1.602176634e-19}]
}

# Cell currents

proc ::dahcorr::cell_steps {vbal ywindow} {
    # Operating points of the forced cell. Each step alters the sources, and the current that
    # the cell drives into the top plate is printed as i_NAME.
    set steps [list \
        base {} \
        up [list vtop [expr {$vbal + 0.05}]] \
        down [list vtop [expr {$vbal - 0.05}]] \
        x_plus [list vtop $vbal vxg 0.002] \
        x_minus {vxg -0.002} \
        x_high {vxg 0.3} \
        x_low {vxg -0.3} \
        y_plus {vxg 0.3 vyg 0.002} \
        y_minus {vyg -0.002} \
        y_high {vyg 0.3} \
        y_low {vyg -0.3} \
        zero {vxg 0 vyg 0}]
    set text "op\nlet i_tail = abs(i(vtail))\necho \"i_tail = \$&i_tail\"\n"
    foreach {name alters} $steps {
        foreach {source value} $alters {
            append text "alter $source dc=$value\n"
        }
        if {[llength $alters]} {
            append text "op\n"
        }
        append text "let i_$name = i(vtop)\necho \"i_$name = \$&i_$name\"\n"
    }
    return $text
}

proc ::dahcorr::cell_parameters {currents thermal small large step} {
    # Slope factors from the slope at zero over the saturated current of each pair:
    # dI/dV = Isat kappa / (2 UT). X is swept with Y at its window level, Y with X saturated.
    foreach name {base tail up down x_plus x_minus x_high x_low y_plus y_minus y_high y_low zero} {
        if {![dict exists $currents $name]} {
            return -code error "no current $name"
        }
        set $name [number [dict get $currents $name] "current $name"]
    }
    set r_out_up [positive [expr {$step / ($base - $up)}] "output resistance above bal"]
    set r_out_down [positive [expr {$step / ($down - $base)}] "output resistance below bal"]
    set saturated_x [positive [expr {($x_high - $x_low) / 2.0}] "saturated current of X"]
    set saturated_y [positive [expr {($y_high - $y_low) / 2.0}] "saturated current of Y"]
    set slope_x [positive [expr {($x_plus - $x_minus) / (2.0 * $small)}] "slope of X"]
    set slope_y [positive [expr {($y_plus - $y_minus) / (2.0 * $small)}] "slope of Y"]
    return [dict create \
        it [positive $tail "tail current"] \
        output_ratio [expr {$saturated_y / $tail}] \
        kappa_x [expr {2.0 * $thermal * $slope_x / $saturated_x}] \
        kappa_y [expr {2.0 * $thermal * $slope_y / $saturated_y}] \
        i_offset $zero \
        r_out_up $r_out_up \
        r_out_down $r_out_down]
}

proc ::dahcorr::divider_steps {range} {
    set text ""
    foreach input {x y} {
        append text "alter v${input}d acmag=1\nac lin 1 1k 1k\n"
        append text "let c1_ct_${input}_$range = abs(v(g${input}p) - v(g${input}n))\n"
        append text "print c1_ct_${input}_$range\nalter v${input}d acmag=0\n"
    }
    return $text
}

# DAC and comparator

proc ::dahcorr::comparator_supplies {header netlist} {
    # The tail's output held at 0.3 V, so that its gate node biases the preamp
    return "[supplies $header $netlist]
Xtail ib tail_out hi avdd 0 tail
vtail tail_out 0 0.3
"
}

proc ::dahcorr::dac_deck {header netlist parent vbal} {
    # parent holds cdac above the netlist's leaves, from upper_levels
    set text [comparator_supplies $header $netlist]
    append text "
$parent
vbal bal 0 $vbal
Xdac top bal vref tie 0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 avdd 0 cdac
Xpre top bal vref tie 0 pen ib outp outn avdd 0 preamp
Xlatch outp outn 0 cmp avdd 0 latch
cwire top 0 100f
vtie tie_s 0 pwl(0 {dvdd} 1u {dvdd} 1.005u 0)
rtie tie_s tie 1k
vpen pen_s 0 pwl(0 0 2u 0 2.005u {dvdd})
rpen pen_s pen 1k
vd9 d9_s 0 pwl(0 {dvdd} 3u {dvdd} 3.005u 0 4u 0 4.005u {dvdd})
rd9 d9_s d9 1k
"
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        append text "vd$bit d${bit}_s 0 pwl(0 0 4u 0 4.005u {dvdd})\nrd$bit d${bit}_s d$bit 1k\n"
    }
    append text "
.control
tran 5n 5u
meas tran top_tied find v(top) at=0.9u
meas tran hold_tied find v(xpre.hold) at=0.9u
meas tran top_held find v(top) at=2.9u
meas tran hold_held find v(xpre.hold) at=2.9u
meas tran top_zero find v(top) at=3.9u
meas tran top_full find v(top) at=4.9u
.endc
.end
"
    return $text
}

proc ::dahcorr::noise_deck {header netlist vbal {hold tied}} {
    # With the hold tied to bal its switch adds the hold's kT/C to the preamp's noise. Released,
    # as during the trials, the hold is kept at bal by a noiseless 1 Gohm alone.
    set text [comparator_supplies $header $netlist]
    switch -- $hold {
        tied {
            set tie hi
            set keep ""
        }
        released {
            set tie 0
            set keep "rkeep xpre.hold bal 1g noisy=0"
        }
        default {
            return -code error "hold \"$hold\" is neither tied nor released"
        }
    }
    append text "
vbal bal 0 $vbal
vtop top 0 dc $vbal ac 0
Xpre top bal vref $tie 0 hi ib outp outn avdd 0 preamp
Xlatch outp outn 0 cmp avdd 0 latch
$keep
.control
op
alter vtop acmag=1
ac lin 1 1k 1k
let gain = abs(v(outp) - v(outn))
print gain
alter vtop acmag=0
noise v(outp,outn) vtop dec 20 1 10g
print onoise_total
.endc
.end
"
    return $text
}

proc ::dahcorr::hold_deck {header netlist vbal} {
    # The hold's capacitance as sampled at the release from bal, preamp off
    set text [comparator_supplies $header $netlist]
    append text "
vbal_src bal_s 0 $vbal
rbal bal_s bal 1g noisy=0
ibal 0 bal dc 0 ac 1
vtop top 0 $vbal
Xpre top bal vref hi 0 0 ib outp outn avdd 0 preamp
Xlatch outp outn 0 cmp avdd 0 latch
.control
ac lin 1 100k 100k
let c_hold = imag(1 / v(bal)) / (2 * pi * 100e3)
print c_hold
.endc
.end
"
    return $text
}

proc ::dahcorr::latch_deck {header netlist vbal spectrum} {
    # The latch at the middle of its integration phase: strobe high, the pair's drains forced
    # halfway down the threshold of the cross-coupled NMOS and the regenerating nodes still at
    # avdd. Its inputs sit at the powered preamp's output level from noiseless sources, so the
    # preamp's noise is not counted twice. The B source carries the differential drain current,
    # noiselessly, for .noise.
    set text [comparator_supplies $header $netlist]
    append text "
vbal bal 0 $vbal
vtop top 0 $vbal
Xpre top bal vref hi 0 hi ib outp outn avdd 0 preamp
vinp inp 0 {vdd - 0.3}
vinn inn 0 {vdd - 0.3}
Xlatch inp inn hi cmp avdd 0 latch
vdrainp xlatch.drainp 0 dc {vdd - 0.2} ac 0
vdrainn xlatch.drainn 0 dc {vdd - 0.2}
vlatchp xlatch.latchp avdd 0
vlatchn xlatch.latchn avdd 0
bsense sense 0 v = i(vdrainp) - i(vdrainn)
.control
op
let threshold = @n.xlatch.xm3.nsg13_lv_nmos\[vth\]
let drain = v(avdd) - threshold / 2
let input = (v(outp) + v(outn)) / 2
alter vdrainp dc = \$&drain
alter vdrainn dc = \$&drain
alter vinp dc = \$&input
alter vinn dc = \$&input
op
let latch_vtn = @n.xlatch.xm3.nsg13_lv_nmos\[vth\]
let latch_id = @n.xlatch.xm1.nsg13_lv_nmos\[ids\]
let latch_gm = @n.xlatch.xm1.nsg13_lv_nmos\[gm\]
let latch_input = v(inp)
print latch_vtn latch_id latch_gm latch_input
alter vdrainp acmag=1
ac lin 1 1g 1g
let latch_cp = abs(imag(i(vdrainp))) / (2 * pi * 1e9)
print latch_cp
alter vdrainp acmag=0
noise v(sense) vdrainp dec 10 1 100g
setplot previous
wrdata $spectrum onoise_spectrum
.endc
.end
"
    return $text
}

proc ::dahcorr::latch_input_noise {log spectrum} {
    # The latch's integration-phase noise at its input, and its integration time, from a run of
    # latch_deck
    set freqs {}
    set density {}
    foreach row [read_columns $spectrum 2] {
        lappend freqs [lindex $row 0]
        lappend density [lindex $row 1]
    }
    if {[llength $freqs] < 100} {
        return -code error "[file tail $spectrum] has [llength $freqs] points"
    }
    set values {}
    foreach name {latch_cp latch_vtn latch_id latch_gm} {
        lappend values [value_of $log $name]
    }
    return [latch_noise $freqs $density {*}$values]
}

# CDAC weights

proc ::dahcorr::weights_deck {root header netlist} {
    # The array bench's deck on the sign-off netlist, without its title line
    set path [file join $root bench cdac_weights.spice]
    if {[catch {open $path r} channel]} {
        return -code error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set body [string range $text [string first \n $text] end]
    return ".include $header\n.include $netlist$body"
}

proc ::dahcorr::cdac_weights {log} {
    # Capacitances printed by the weight deck in fF: each bit's to top (bits, from bit 0), the
    # top plate's to avss and the kit's lone unit. Each must be printed once.
    set names {top_avss_ff unit_ff}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend names c${bit}_ff
    }
    foreach name $names {
        set values [regexp -all -inline -line "^\\s*$name\\s*=(.*)$" $log]
        if {[llength $values] == 0} {
            return -code error "no value of $name"
        }
        if {[llength $values] > 2} {
            return -code error "$name is printed [expr {[llength $values] / 2}] times"
        }
        set value($name) [positive [string trim [lindex $values 1]] $name]
    }
    set bits {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend bits $value(c${bit}_ff)
    }
    return [dict create bits $bits top_avss $value(top_avss_ff) unit $value(unit_ff)]
}

proc ::dahcorr::bit_weights {bits} {
    # Each bit's capacitance over the mean unit, the sum of the ten over 1023
    set bits [numbers $bits capacitance]
    if {[llength $bits] != 10} {
        return -code error "[llength $bits] bit capacitances, 10 expected"
    }
    set unit [positive [expr {[tcl::mathop::+ {*}$bits] / 1023.0}] "mean unit"]
    return [lmap c $bits {expr {$c / $unit}}]
}

proc ::dahcorr::weight_errors {weights} {
    # The DNL at each major carry k = 1 to 9, the weight of bit k less the sum of the bits
    # below it, less one: the carry of greatest magnitude, with its sign, and its bit. The
    # INL of a code is the sum of its bits' errors from 2^k, and its greatest magnitude over
    # all 1024 codes is returned.
    set weights [numbers $weights weight]
    if {[llength $weights] != 10} {
        return -code error "[llength $weights] bit weights, 10 expected"
    }
    set errors {}
    set bit 0
    foreach weight $weights {
        lappend errors [expr {$weight - 2.0 ** $bit}]
        incr bit
    }

    set below [lindex $weights 0]
    set dnl 0.0
    set carry 1
    for {set bit 1} {$bit < 10} {incr bit} {
        set step [expr {[lindex $weights $bit] - $below - 1.0}]
        if {abs($step) > abs($dnl)} {
            set dnl $step
            set carry $bit
        }
        set below [expr {$below + [lindex $weights $bit]}]
    }

    set inl 0.0
    for {set code 0} {$code < 1024} {incr code} {
        set sum 0.0
        for {set bit 0} {$bit < 10} {incr bit} {
            if {$code >> $bit & 1} {
                set sum [expr {$sum + [lindex $errors $bit]}]
            }
        }
        set inl [expr {max($inl, abs($sum))}]
    }
    return [dict create dnl $dnl carry $carry inl $inl]
}

proc ::dahcorr::weight_figures {capacitances} {
    # Figures of the array bench from cdac_weights: the mean unit, the worst carry and INL in
    # LSB of the mean unit, each bit's capacitance to top outside its units of the kit's lone
    # unit, and the top plate's to avss outside the termination unit
    set bits [dict get $capacitances bits]
    set unit [dict get $capacitances unit]
    set errors [weight_errors [bit_weights $bits]]
    set figures [list unit_mean_ff [expr {[tcl::mathop::+ {*}$bits] / 1023.0}] \
        dnl_carry_max_lsb [dict get $errors dnl] dnl_carry_bit [dict get $errors carry] \
        inl_max_lsb [dict get $errors inl]]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend figures outside${bit}_ff [expr {[lindex $bits $bit] - 2 ** $bit * $unit}]
    }
    lappend figures top_avss_outside_ff [expr {[dict get $capacitances top_avss] - $unit}]
    return $figures
}

proc ::dahcorr::upper_levels {root netlist cells} {
    # Definitions of the cells above the sign-off netlist's leaves, from ip/ with the leaves'
    # files left out. A cell that the netlist defines itself is left to the netlist.
    set skip [netlist_cells $netlist]
    set text ""
    foreach cell $cells {
        if {$cell ni $skip} {
            append text [flatten [file join $root ip $cell.spice] $skip] \n
        }
    }
    return $text
}

# Model runs

proc ::dahcorr::model_stimulus {low_peak high_peak levels} {
    # Low-range full scale of both signs, then X over the high range at Y full scale
    set lines [list "lo_pos 1 0 0 $low_peak $low_peak" "lo_neg -1 0 0 -$low_peak $low_peak"]
    for {set k 0} {$k < $levels} {incr k} {
        set x [expr {$high_peak * (2.0 * $k / ($levels - 1) - 1.0)}]
        if {abs($x) < 1e-12} {
            set x 0.0
        }
        set sign [expr {$x > 0 ? 1 : ($x < 0 ? -1 : 0)}]
        lappend lines [format "hi_%d %d 1 0 %.6f %.6f" $k $sign $x $high_peak]
    }
    return [join $lines \n]\n
}

proc ::dahcorr::run_model {root dir parameters stimulus} {
    return [finish_model [start_model $root $dir $parameters $stimulus]]
}

proc ::dahcorr::start_model {root dir parameters stimulus} {
    # Builds the model with the parameters in dir and starts it on the stimulus, in the
    # background, so that finish_model collects the frames
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            return -code error "$tool is not installed"
        }
    }
    set path [file join $dir model_stimulus.txt]
    set out [open $path w]
    puts -nonewline $out $stimulus
    close $out

    set options {}
    dict for {name value} $parameters {
        lappend options -Pmodel_tb.$name=$value
    }
    set sources [lmap file {model/model_tb.sv model/dahcorr_model.sv rtl/dahcorr_ctrl.sv} {
        file join $root $file
    }]
    set binary [file join $dir model.vvp]
    set frames_path [file join $dir model_frames.txt]
    file delete $frames_path
    if {[catch {exec iverilog -g2012 {*}$options -o $binary {*}$sources >& [file join $dir iverilog.log]}]} {
        return -code error "iverilog failed, see [file join $dir iverilog.log]"
    }
    # The pipe is opened for writing, since vvp's output goes to its log and it reads no input.
    set channel [open |[list vvp -n $binary +stimulus=$path +out=$frames_path \
        >& [file join $dir vvp.log]] w]
    return [dict create channel $channel dir $dir frames $frames_path \
        expected [llength [split [string trim $stimulus] \n]]]
}

proc ::dahcorr::finish_model {job} {
    # Waits for a model started by start_model and returns its frames
    dict with job {}
    if {[catch {close $channel}]} {
        return -code error "vvp failed, see [file join $dir vvp.log]"
    }
    set result [read_model_frames $frames]
    if {[llength $result] != $expected} {
        return -code error "the model gave [llength $result] frames for $expected"
    }
    return $result
}

proc ::dahcorr::read_model_frames {path} {
    set frames {}
    foreach {number fields} [read_lines $path] {
        set where "[file tail $path] line $number"
        if {[llength $fields] != 8} {
            return -code error "$where: [llength $fields] fields, 8 expected"
        }
        lassign $fields label sign range x y code valid window
        if {[catch {
            foreach name {sign range code valid} {
                if {![string is entier -strict [set $name]]} {
                    error "$name \"[set $name]\" is not an integer"
                }
            }
            foreach name {x y window} {
                number [set $name] $name
            }
        } message]} {
            return -code error "$where: $message"
        }
        if {$valid != 1} {
            return -code error "$where: valid is low"
        }
        lappend frames [dict create label $label sign $sign range $range x $x y $y \
            code $code window $window]
    }
    return $frames
}

# Transistor frames

proc ::dahcorr::netlist_cells {path} {
    if {[catch {open $path r} channel]} {
        return -code error "cannot read $path"
    }
    set names [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read $channel]]
    close $channel
    set cells [lmap {line name} $names {string tolower $name}]
    if {![llength $cells]} {
        return -code error "[file tail $path] defines no subcircuit"
    }
    return $cells
}

proc ::dahcorr::frames_deck {dir vcm peak} {
    # Frame 0 settles with the positive product, frame 1 keeps it and frame 2 negates X at
    # k = 62 of frame 1. Codes are read in the middle of k = 59.
    set high [expr {$vcm + $peak / 2}]
    set low [expr {$vcm - $peak / 2}]
    set codes [file join $dir codes.txt]
    set text "
vxp xp_s 0 pwl(0 $high 64.25u $high 64.255u $low)
vxn xn_s 0 pwl(0 $low 64.25u $low 64.255u $high)
vyp yp_s 0 $high
vyn yn_s 0 $low
vrange range_s 0 0
vchop chop_s 0 0
.control
save v(dvdd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 95.5u
"
    foreach {label sign time} {lo_pos 1 63.0u lo_neg -1 95.0u} {
        append text "meas tran supply find v(dvdd) at=$time
meas tran level find v(valid) at=$time
set line = \"$label $sign \$&supply \$&level\"
foreach node code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
  meas tran bit find v(\$node) at=$time
  set line = \"\$line \$&bit\"
end
echo \"\$line\" >> $codes
"
    }
    append text ".endc\n.end\n"
    return $text
}

# Comparison

proc ::dahcorr::model_figures {frames parameters} {
    # The model's own figures: its least low-range full-scale magnitude, the nonlinearity of its
    # window results over the high range, and the parameters it ran with
    foreach frame $frames {
        set model([dict get $frame label]) $frame
    }
    set least {}
    set figures {}
    foreach label {lo_pos lo_neg} {
        if {![info exists model($label)]} {
            return -code error "no $label frame from the model"
        }
        set m [dict get $model($label) code]
        set least [expr {$least eq "" ? abs($m) : min($least, abs($m))}]
        lappend figures model_${label}_lsb $m
    }

    set xs {}
    set values {}
    foreach frame $frames {
        if {[string match hi_* [dict get $frame label]]} {
            lappend xs [dict get $frame x]
            lappend values [dict get $frame window]
        }
    }
    if {[llength $xs] < 11} {
        return -code error "[llength $xs] high-range levels, at least 11 needed"
    }

    lappend figures fs_least_lsb $least hi_nl_pct [nonlinearity_pct $xs $values]
    dict for {name value} $parameters {
        lappend figures [string tolower $name] $value
    }
    return $figures
}

proc ::dahcorr::compare_frames {frames codes parameters} {
    # The worst full-scale difference of the model from the transistors, in percent of the
    # transistors' code, with the model's own figures
    foreach frame $frames {
        set model([dict get $frame label]) $frame
    }
    foreach code $codes {
        set transistor([dict get $code label]) [dict get $code code]
    }
    set worst 0.0
    set figures {}
    foreach label {lo_pos lo_neg} {
        if {![info exists model($label)] || ![info exists transistor($label)]} {
            return -code error "no $label frame from both the model and the transistors"
        }
        set m [dict get $model($label) code]
        set t $transistor($label)
        if {$t == 0} {
            return -code error "the transistors' $label code is zero"
        }
        set worst [expr {max($worst, 100.0 * abs($m - $t) / abs($t))}]
        lappend figures transistor_${label}_lsb $t
    }
    return [list fs_error_pct $worst {*}$figures {*}[model_figures $frames $parameters]]
}
