# Window noise, reset noise and sums

proc log_grid {low high per_decade} {
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    set freqs {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$low * 10 ** (double($k) / $per_decade)}]
    }
    return $freqs
}

# window_noise
case window_noise.white_bandwidth {
    # 1 uV/sqrt(Hz) through a 20 us window, 1 Hz to 1 GHz: 1e-6 / sqrt(2T) less
    # 2T x 1 Hz below the grid and 1 / (pi^2 T 1 GHz) above it, 2.3e-5 in all
    foreach per_decade {5 10 50} {
        set freqs [log_grid 1 1e9 $per_decade]
        set density [lrepeat [llength $freqs] 1e-6]
        expect_near [dahcorr::window_noise $freqs $density 20e-6] \
            [expr {1e-6 / sqrt(2 * 20e-6)}] 1e-4
    }
}

case window_noise.white_scales_with_window {
    set freqs [log_grid 1 1e9 10]
    set density [lrepeat [llength $freqs] 2e-6]
    expect_near [dahcorr::window_noise $freqs $density 5e-6] \
        [expr {2e-6 / sqrt(2 * 5e-6)}] 1e-4
}

case window_noise.white_main_lobes {
    # 1 Hz to 200 kHz, four lobes of a 20 us window, on 10 points a decade.
    # Reference: integral of sinc^2 in 40-digit quadrature (mpmath), split at the nulls.
    set freqs [log_grid 1 1e5 10]
    lappend freqs 1.5e5 2e5
    set density [lrepeat [llength $freqs] 1e-6]
    expect_near [dahcorr::window_noise $freqs $density 20e-6] 1.56101605542324e-4 1e-8
}

case window_noise.grid_on_nulls {
    # Every point after the first sits on a sinc null (n / 20 us), where a plain
    # trapezoid of the product would see nothing. Reference: mpmath, 1 Hz to 100 MHz.
    set freqs {1}
    for {set n 1} {$n <= 2000} {incr n} {
        lappend freqs [expr {$n * 50e3}]
    }
    set density [lrepeat [llength $freqs] 1e-6]
    expect_near [dahcorr::window_noise $freqs $density 20e-6] 1.5810671549691e-4 1e-8
}

case window_noise.flicker {
    # Density^2 = 1e-12 x 1e4 / f from 10 Hz to 10 MHz on 10 points a decade.
    # Reference: mpmath quadrature of the same integrand split at the nulls.
    set freqs [log_grid 10 1e7 10]
    set density {}
    foreach f $freqs {
        lappend density [expr {1e-6 * sqrt(1e4 / $f)}]
    }
    expect_near [dahcorr::window_noise $freqs $density 20e-6] 2.75719057967485e-4 1e-4
}

case window_noise.bad_input {
    expect_error {dahcorr::window_noise {1 2 3} {1e-6 1e-6} 20e-6} "*3 frequencies against 2*"
    expect_error {dahcorr::window_noise {1 2 2} {1e-6 1e-6 1e-6} 20e-6} "*increasing*"
    expect_error {dahcorr::window_noise {1 3 2} {1e-6 1e-6 1e-6} 20e-6} "*increasing*"
    expect_error {dahcorr::window_noise {0 1 2} {1e-6 1e-6 1e-6} 20e-6} "*positive*"
    expect_error {dahcorr::window_noise {-1 1 2} {1e-6 1e-6 1e-6} 20e-6} "*positive*"
    expect_error {dahcorr::window_noise {1 2 3} {1e-6 -1e-6 1e-6} 20e-6} "*negative*"
    expect_error {dahcorr::window_noise {1 2 3} {1e-6 abc 1e-6} 20e-6} "*not a number*"
    expect_error {dahcorr::window_noise {1 2 3} {1e-6 nan 1e-6} 20e-6} "*not a number*"
    expect_error {dahcorr::window_noise {1 2 3} {1e-6 1e-6 1e-6} 0} "*not positive*"
    expect_error {dahcorr::window_noise {1} {1e-6} 20e-6} "*at least 2*"
}

# Sine and cosine integrals
case sine_cosine_integrals.values {
    # Si(x) and gamma + ln x - Ci(x) from mpmath, on both sides of the series limit
    foreach {x si cin} {
        0.5 0.493107418043066689 0.0618525631482004530
        1.999 1.60495811039361290 0.846673993625789660
        2.001 1.60586740781402160 0.848090140359441660
        10 1.65834759421887400 2.92525719090003390
        1e4 1.57089154538596190 9.78758658879444010
    } {
        lassign [dahcorr::sine_cosine_integrals $x] got_si got_cin
        expect_near $got_si $si 1e-13
        expect_near $got_cin $cin 1e-12
    }
}

# ktc_input
case ktc_input.fast_hot {
    # 70 C, CT 5.7 pF and C1 1.2 pF both 10% low: sqrt(2 k T CT) / C1 in
    # 40-digit arithmetic (mpmath) is 204.142565274156 uV
    expect_near [dahcorr::ktc_input 343.15 [expr {5.7e-12 * 0.9}] [expr {1.2e-12 * 0.9}]] \
        204.142565274156e-6 1e-9
}

case ktc_input.typical {
    expect_near [dahcorr::ktc_input 300 5.7e-12 1.2e-12] 181.081235223311e-6 1e-9
}

case ktc_input.bad_input {
    expect_error {dahcorr::ktc_input 0 5.7e-12 1.2e-12} "*not positive*"
    expect_error {dahcorr::ktc_input 300 -5.7e-12 1.2e-12} "*not positive*"
    expect_error {dahcorr::ktc_input 300 5.7e-12 0} "*not positive*"
    expect_error {dahcorr::ktc_input 300 5.7e-12 pF} "*not a number*"
}

# ktc_voltage
case ktc_voltage.values {
    # sqrt(k T / C): 300 K on 1 pF is 64.358 uV, 343.15 K on 25 pF is 13.766 uV
    expect_near [dahcorr::ktc_voltage 300 1e-12] 64.357959880655e-6 1e-9
    expect_near [dahcorr::ktc_voltage 343.15 25e-12] 13.7661861726478e-6 1e-9
    # four times the capacitance halves it
    expect_near [expr {[dahcorr::ktc_voltage 300 1e-12] / [dahcorr::ktc_voltage 300 4e-12]}] 2 1e-12
}

case ktc_voltage.bad_input {
    expect_error {dahcorr::ktc_voltage 0 1e-12} "*not positive*"
    expect_error {dahcorr::ktc_voltage 300 -1e-12} "*not positive*"
    expect_error {dahcorr::ktc_voltage 300 1pF} "*not a number*"
}

# integrator_gain
case integrator_gain.no_leak {
    # 677 nS for 20 us on 22.7 pF: 0.596476 V/V
    expect_near [dahcorr::integrator_gain 677e-9 0 20e-6 22.7e-12] 0.596475770925110 1e-12
}

case integrator_gain.leak {
    # tau = 25 pF / 25 nS = 1 ms: 1 uS x 1 ms (1 - exp(-0.02)) / 25 pF = 0.792053 V/V
    expect_near [dahcorr::integrator_gain 1e-6 25e-9 20e-6 25e-12] 0.79205306772979 1e-12
    # tau equal to the window: (1 - 1/e) of the leak-free gain
    expect_near [dahcorr::integrator_gain 1e-6 1.25e-6 20e-6 25e-12] \
        [expr {0.8 * (1 - exp(-1))}] 1e-12
    # a tiny conductance gives the leak-free gain
    expect_near [dahcorr::integrator_gain 1e-6 1e-20 20e-6 25e-12] 0.8 1e-9
}

case integrator_gain.bad_input {
    expect_error {dahcorr::integrator_gain 0 0 20e-6 25e-12} "*not positive*"
    expect_error {dahcorr::integrator_gain 1e-6 -1e-9 20e-6 25e-12} "*negative*"
    expect_error {dahcorr::integrator_gain 1e-6 0 20e-6 0} "*not positive*"
    expect_error {dahcorr::integrator_gain 1e-6 nS 20e-6 25e-12} "*not a number*"
}

# latch_noise
case latch_noise.white {
    # Differential current noise 2 x 4 k T gamma gm with gamma = 1 at 343.15 K, gm = 100 uS,
    # I = 6 uA, Cp = 25 fF, V_Tn = 0.3 V: t = 1.25 ns and sigma^2 = 4 k T (I / gm) / (Cp V_Tn),
    # 0.3894 mV rms. The grid runs far past 1 / t so the white noise is all counted.
    set kt4 [expr {4 * 1.380649e-23 * 343.15}]
    set white [expr {sqrt(2 * $kt4 * 100e-6)}]
    set freqs [log_grid 1 1e13 10]
    set density [lrepeat [llength $freqs] $white]
    lassign [dahcorr::latch_noise $freqs $density 25e-15 0.3 6e-6 100e-6] sigma time
    expect_near $time 1.25e-9 1e-12
    expect_near $sigma [expr {sqrt($kt4 * 0.06 / (25e-15 * 0.3))}] 2e-3
    expect_near $sigma 389.37e-6 2e-3
}

case latch_noise.scales {
    # Four times the drain capacitance halves the noise, four times the current doubles it
    set freqs [log_grid 1 1e13 10]
    set density [lrepeat [llength $freqs] 1e-12]
    set base [lindex [dahcorr::latch_noise $freqs $density 25e-15 0.3 6e-6 100e-6] 0]
    expect_near [lindex [dahcorr::latch_noise $freqs $density 100e-15 0.3 6e-6 100e-6] 0] \
        [expr {$base / 2}] 3e-3
    expect_near [lindex [dahcorr::latch_noise $freqs $density 25e-15 0.3 24e-6 100e-6] 0] \
        [expr {$base * 2}] 3e-3
}

case latch_noise.bad_input {
    set freqs [log_grid 1 1e13 10]
    set density [lrepeat [llength $freqs] 1e-12]
    expect_error {dahcorr::latch_noise $freqs $density 0 0.3 6e-6 100e-6} "*not positive*"
    expect_error {dahcorr::latch_noise $freqs $density 25e-15 0.3 -6e-6 100e-6} "*not positive*"
    expect_error {dahcorr::latch_noise $freqs $density 25e-15 V 6e-6 100e-6} "*not a number*"
    expect_error {dahcorr::latch_noise $freqs [lrange $density 1 end] 25e-15 0.3 6e-6 100e-6} \
        "*frequencies against*"
}

# level_error
case level_error.worst_in_both_orders {
    set targets {gxp 0.551 gxn 0.552 vcas 0.794}
    expect_near [dahcorr::level_error $targets {gxp 0.5515 gxn 0.5550 vcas 0.7930}] 3e-3 1e-9
    expect_near [dahcorr::level_error $targets {gxp 0.5540 gxn 0.5525 vcas 0.7930}] 3e-3 1e-9
    # below the target counts as above it
    expect_near [dahcorr::level_error $targets {gxp 0.551 gxn 0.552 vcas 0.790}] 4e-3 1e-9
    expect_near [dahcorr::level_error $targets {gxp 0.551 gxn 0.552 vcas 0.794}] 0 1e-12
}

case level_error.bad_input {
    expect_error {dahcorr::level_error {gxp 0.551 gxn 0.552} {gxp 0.551}} "*no level of gxn*"
    expect_error {dahcorr::level_error {} {gxp 0.551}} "*no target*"
    expect_error {dahcorr::level_error {gxp 0.551} {gxp V}} "*not a number*"
    expect_error {dahcorr::level_error {gxp 0.551} {gxp}} "*not name and value*"
}

# rss
case rss.values {
    expect_near [dahcorr::rss 3 4] 5 1e-15
    expect_near [dahcorr::rss -3 4] 5 1e-15
    expect_near [dahcorr::rss 204e-6 202e-6 70e-6] [expr {sqrt(204e-6 ** 2 + 202e-6 ** 2 + 70e-6 ** 2)}] 1e-12
    expect_near [dahcorr::rss 1e-6 2e-6 2e-6] 3e-6 1e-12
    expect_near [dahcorr::rss 7] 7 1e-15
}

case rss.bad_input {
    expect_error {dahcorr::rss} "*nothing to sum*"
    expect_error {dahcorr::rss 1 two} "*not a number*"
}

# log_faults
case log_faults.clean_and_recovered {
    expect_equal [dahcorr::log_faults "Circuit: x\ngain = 0.5\n"] {}
    # gmin stepping that completes, and a search rescued by the transient ramp
    set log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    append log "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    append log "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    append log "Note: Starting source stepping\nWarning: source stepping failed\n"
    append log "Note: Transient op started\nNote: Transient op finished successfully\n"
    expect_equal [dahcorr::log_faults $log] {}
}

case log_faults.search_without_success {
    # The first search never succeeds, the second does: only the first is a fault
    set log "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    append log "Note: Starting source stepping\nWarning: source stepping failed\n"
    append log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    expect_equal [dahcorr::log_faults $log] {{line 1: no operating point was found}}
    # The same in the other order: the search left open at the end is the fault
    set log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    append log "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    expect_equal [dahcorr::log_faults $log] {{line 3: no operating point was found}}
}

case log_faults.other_faults {
    expect_equal [dahcorr::log_faults "Warning: Dynamic gmin stepping failed\n"] \
        {{line 1: Warning: Dynamic gmin stepping failed}}
    expect_equal [dahcorr::log_faults "a\nError: no such vector v(x)\n"] \
        {{line 2: Error: no such vector v(x)}}
    expect_equal [dahcorr::log_faults "Warning: redefinition of .subckt gilbert_core, ignored\n"] \
        {{line 1: Warning: redefinition of .subckt gilbert_core, ignored}}
    expect_equal [dahcorr::log_faults "doAnalyses: TRAN:  Timestep too small; failed\n"] \
        {{line 1: doAnalyses: TRAN:  Timestep too small; failed}}
}
