# Tests of the bias bench's start-up measurement

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Steps of 10 uA and 1.25 V, each entering its band at a known time after its case's reference
proc case_times {figures} {
    lmap name {start_step_us start_ramp_us start_slow_us start_dip_us start_us} {
        format %.2f [dict get $figures $name]
    }
}

test bias-ramp-last {the short-ramp case sets the start time when it is latest} -body {
    set figures [run_deck bias_start_ramp_last.sp]
    list [case_times $figures] \
        [near [dict get $figures ib1_ua] 10.0 1e-6] \
        [near [dict get $figures i_on_ua] 30.0025 1e-4] \
        [near [dict get $figures i_off_ua] 0.0035 1e-6]
} -result {{1.20 2.00 1.30 1.70 2.00} 1 1 1}

test bias-step-last {the enable case sets the start time when it is latest} -body {
    case_times [run_deck bias_start_step_last.sp]
} -result {2.40 2.00 1.30 1.70 2.40}

test bias-slow-last {the slow ramp counts from its end and sets the start time when it is latest} -body {
    case_times [run_deck bias_start_slow_last.sp]
} -result {1.20 2.00 2.60 1.70 2.60}

test bias-dip-last {the dip counts from its end and sets the start time when it is latest} -body {
    case_times [run_deck bias_start_dip_last.sp]
} -result {1.20 2.00 1.30 2.90 2.90}

test bias-never {a bias that never starts after enable reads 1000} -body {
    set figures [run_deck bias_start_never.sp]
    list [dict get $figures start_step_us] [dict get $figures start_us]
} -result {1.000000e+03 1.000000e+03}

test bias-slow-never {a bias that never starts on the slow ramp reads 1000} -body {
    set figures [run_deck bias_start_slow_never.sp]
    list [dict get $figures start_slow_us] [dict get $figures start_us]
} -result {1.000000e+03 1.000000e+03}

test bias-dip-never {a bias that never comes back after the dip reads 1000} -body {
    set figures [run_deck bias_start_dip_never.sp]
    list [dict get $figures start_dip_us] [dict get $figures start_us]
} -result {1.000000e+03 1.000000e+03}

test bias-missing {a deck without one of its signals errs} -body {
    dict exists [run_deck bias_start_missing.sp] errors
} -result 1

cleanupTests
