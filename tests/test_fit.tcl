# Line fit, full scale and nonlinearity

# best_fit
case best_fit.exact_line {
    lassign [dahcorr::best_fit {-1 0 2 5} {-5 -2 4 13}] slope intercept
    expect_near $slope 3 1e-12
    expect_near $intercept -2 1e-12
}

case best_fit.scattered {
    # x {0 1 2}, y {0 1 3}: Sxy = 3, Sxx = 2, slope 1.5, intercept 4/3 - 1.5
    lassign [dahcorr::best_fit {0 1 2} {0 1 3}] slope intercept
    expect_near $slope 1.5 1e-12
    expect_near $intercept [expr {-1.0 / 6}] 1e-12
}

case best_fit.order_free {
    lassign [dahcorr::best_fit {2 0 1} {3 0 1}] slope intercept
    expect_near $slope 1.5 1e-12
    expect_near $intercept [expr {-1.0 / 6}] 1e-12
}

case best_fit.bad_input {
    expect_error {dahcorr::best_fit {0 1} {0 1}} "*at least 3*"
    expect_error {dahcorr::best_fit {0 1 2} {0 1}} "*3 X against 2 Y*"
    expect_error {dahcorr::best_fit {0.1 0.1 0.1} {0 1 2}} "*all X are equal*"
    expect_error {dahcorr::best_fit {0 1 x} {0 1 2}} "*not a number*"
    expect_error {dahcorr::best_fit {0 1 2} {0 {} 2}} "*not a number*"
}

# nonlinearity_pct
case nonlinearity.tanh_11_levels {
    # tanh(0.43 x / 0.15) at x = -0.15 to 0.15 in steps of 0.03. The expected value
    # is the same least-squares sum in 40-digit arithmetic (mpmath), 1.67504697922274.
    set xs {}
    set ys {}
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {(-15 + 3 * $k) / 100.0}]
        lappend xs $x
        lappend ys [expr {tanh(0.43 * $x / 0.15)}]
    }
    expect_near [dahcorr::nonlinearity_pct $xs $ys] 1.67504697922274 1e-9
    expect_near [dahcorr::full_scale $xs $ys] 0.412226292753797 1e-9
    expect_near [dahcorr::full_scale [lreverse $xs] [lreverse $ys]] 0.412226292753797 1e-9
}

case nonlinearity.symmetric_peaks_take_smaller {
    # The same tanh plus 0.05: the line reads 0.462226292753797 at +0.15 and
    # -0.362226292753797 at -0.15, and 1.90626252220394 % against the smaller.
    set xs {}
    set ys {}
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {(-15 + 3 * $k) / 100.0}]
        lappend xs $x
        lappend ys [expr {tanh(0.43 * $x / 0.15) + 0.05}]
    }
    expect_near [dahcorr::full_scale $xs $ys] -0.362226292753797 1e-9
    expect_near [dahcorr::nonlinearity_pct $xs $ys] 1.90626252220394 1e-9
    expect_near [dahcorr::full_scale [lreverse $xs] [lreverse $ys]] -0.362226292753797 1e-9
}

# One bump of 0.1 on the line y = 2x + 1 at x = 0..5
# A bump d at point k leaves the residual d (1 - hkk) there, the largest of all,
# and moves the line by d hjk at point j, with hjk = 1/n + (xj - mean)(xk - mean) / Sxx.
# n = 6, mean 2.5, Sxx 17.5: h00 = h55 = 11/21, h05 = -4/21.

case nonlinearity.worst_first {
    # Residual 0.1 * 10/21 at x = 0. The line reads 11 - 0.1 * 4/21 at the peak x = 5.
    set xs {0 1 2 3 4 5}
    set ys {1.1 3 5 7 9 11}
    expect_near [dahcorr::full_scale $xs $ys] [expr {11 - 0.4 / 21}] 1e-12
    expect_near [dahcorr::nonlinearity_pct $xs $ys] [expr {100 * (1.0 / 21) / (11 - 0.4 / 21)}] 1e-9
}

case nonlinearity.worst_last {
    # Residual 0.1 * 10/21 at the peak x = 5, where the line reads 11 + 0.1 * 11/21
    set xs {0 1 2 3 4 5}
    set ys {1 3 5 7 9 11.1}
    expect_near [dahcorr::full_scale $xs $ys] [expr {11 + 1.1 / 21}] 1e-12
    expect_near [dahcorr::nonlinearity_pct $xs $ys] [expr {100 * (1.0 / 21) / (11 + 1.1 / 21)}] 1e-9
}

case nonlinearity.negative_peak {
    # X from -4 to 1: the peak is x = -4, where y = 2x + 1 reads -7
    set xs {-4 -3 -2 -1 0 1}
    set ys {-7 -5 -3 -1 1.05 3}
    lassign [dahcorr::best_fit $xs $ys] slope intercept
    set scale [dahcorr::full_scale $xs $ys]
    expect_near $scale [expr {-4 * $slope + $intercept}] 1e-12
    expect_near $scale -7 0.01
}

case nonlinearity.straight_line {
    expect_near [dahcorr::nonlinearity_pct {-2 -1 0 1 2} {-4 -2 0 2 4}] 0 1e-12
}

case nonlinearity.bad_input {
    expect_error {dahcorr::nonlinearity_pct {0 1 2} {2 1 0}} "*full scale is zero*"
    expect_error {dahcorr::nonlinearity_pct {-1 0 1} {0 0 0}} "*full scale is zero*"
    expect_error {dahcorr::nonlinearity_pct {0 1} {0 1}} "*at least 3*"
    expect_error {dahcorr::nonlinearity_pct {0 1 2 3} {0 1 2}} "*4 X against 3 Y*"
    expect_error {dahcorr::nonlinearity_pct {1 1 1} {0 1 2}} "*all X are equal*"
    expect_error {dahcorr::nonlinearity_pct {0 1 2} {0 1 two}} "*not a number*"
}
