# Tests of the RC tune bench's measurements

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Rin*C1 = 36 ns (10 + code) and a replica 1.5 times that, 0.3 % long at code 2 and 0.5 % short at
# code 6 (0.6 % and 0.2 % in the second deck). The comparator reads high through code 5 against a
# 1.125 V tap, so the SAR lands on code 5 (540 ns, 8 % over 500 ns).
test rctune-known {tracking, code and margins on a replica with known errors} -body {
    set figures [run_deck rctune_known.sp]
    list [near [dict get $figures track_pct] 0.5 0.005] \
        [near [dict get $figures ratio_err_pct_2] 0.3 0.005] \
        [near [dict get $figures ratio_err_pct_6] -0.5 0.005] \
        [near [dict get $figures tau_int_ns_4] 504 0.05] \
        [near [dict get $figures tau_rep_ns_4] 756 0.05] \
        [dict get $figures code] \
        [near [dict get $figures rc_err_pct] 8.0 0.01] \
        [dict get $figures cmp_wrong] \
        [near [dict get $figures vrep_mv] 1209.65 0.01] \
        [near [dict get $figures margin_mv] 84.65 0.01] \
        [near [dict get $figures sar_margin_mv] 22.49 0.01] \
        [near [dict get $figures dis_residual_mv] 2.0 1e-6] \
        [near [dict get $figures chg_ns] 500.0 0.01] \
        [dict exists $figures errors]
} -result {1 1 1 1 1 5.000000e+00 1 0.000000e+00 1 1 1 1 1 0}

test rctune-known-positive {a larger positive ratio error sets the tracking figure} -body {
    near [dict get [run_deck rctune_known_positive.sp] track_pct] 0.6 0.005
} -result 1

test rctune-wrong {a decision against vrep and the tap is counted and steers the SAR} -body {
    set figures [run_deck rctune_wrong.sp]
    list [dict get $figures cmp_wrong] [dict get $figures code] [near [dict get $figures rc_err_pct] 15.2 0.01]
} -result {1.000000e+00 6.000000e+00 1}

test rctune-garbled {vrep above VREF errs} -body {
    dict exists [run_deck rctune_garbled.sp] errors
} -result 1

test rctune-missing {a deck without the held virtual ground errs} -body {
    dict exists [run_deck rctune_missing.sp] errors
} -result 1

cleanupTests
