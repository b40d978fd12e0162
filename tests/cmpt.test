# Tests of the tune comparator bench's measurements

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# An ideal comparator 1.3 mV above the tap, 0.5 mV more after a high decision and 0.5 mV less after
# a low one, settling through 1 ns rising and 2 ns falling (the other way round in the second deck)
test cmpt-known {offset, hysteresis and the slower falling decision} -body {
    set figures [run_deck cmpt_known.sp]
    list [near [dict get $figures offset_mv] 1.3 0.05] \
        [near [dict get $figures hysteresis_mv] 1.0 0.05] \
        [near [dict get $figures t_dec_ns] 1.386 0.06] \
        [near [dict get $figures t_tune_ns] 1.104 0.06] \
        [near [dict get $figures tap_kick_mv] 20.0 0.01] \
        [dict get $figures range_fail] \
        [near [dict get $figures q_disabled] 0 1e-6] \
        [near [dict get $figures i_idle_ua] 2.0 1e-3] \
        [near [dict get $figures i_off_ua] 0 1e-3] \
        [dict exists $figures errors]
} -result {1 1 1 1 1 0.000000e+00 1 1 1 0}

test cmpt-known-rise {the slower rising decision sets the decision time} -body {
    set figures [run_deck cmpt_known_rise.sp]
    list [near [dict get $figures t_dec_ns] 1.386 0.06] [near [dict get $figures t_tune_ns] 1.714 0.06]
} -result {1 1}

test cmpt-swapped {a comparator of the wrong polarity fails both range cases} -body {
    dict get [run_deck cmpt_swapped.sp] range_fail
} -result 2.000000e+00

test cmpt-missing {a deck without the tap errs} -body {
    dict exists [run_deck cmpt_missing.sp] errors
} -result 1

cleanupTests
