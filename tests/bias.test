# Tests of the bias bench's start-up measurement

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Steps of 10 uA and 1.25 V, each entering its band at a known time after 1 us
test bias-ramp-last {the supply-ramp case sets the start time when it is later} -body {
    set figures [run_deck bias_start_ramp_slow.sp]
    list [near [dict get $figures start_us] 2.0 0.01] \
        [near [dict get $figures start_step_us] 1.2 0.01] \
        [near [dict get $figures ib1_ua] 10.0 1e-6] \
        [near [dict get $figures i_on_ua] 30.0025 1e-4] \
        [near [dict get $figures i_off_ua] 0.0035 1e-6]
} -result {1 1 1 1 1}

test bias-step-last {the enable case sets the start time when it is later} -body {
    set figures [run_deck bias_start_step_slow.sp]
    list [near [dict get $figures start_us] 2.4 0.01] [near [dict get $figures start_ramp_us] 2.0 0.01]
} -result {1 1}

test bias-never {a bias that never starts reads 1000} -body {
    dict get [run_deck bias_start_never.sp] start_us
} -result 1.000000e+03

test bias-missing {a deck without one of its signals errs} -body {
    dict exists [run_deck bias_start_missing.sp] errors
} -result 1

cleanupTests
