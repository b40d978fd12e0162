# Tests of the flash comparator offset measurement

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# th4 2 mV below its taps and th7 3 mV above, with +1 mV and -0.6 mV between a high and a low last decision
test cmp-offset-known {offsets and hysteresis of both signs} -body {
    set figures [run_deck cmp_offset_known.sp]
    list [near [dict get $figures offset_inner_mv] -2.0 0.05] \
        [near [dict get $figures offset_outer_mv] 3.0 0.05] \
        [near [dict get $figures hysteresis_inner_mv] 1.0 0.05] \
        [near [dict get $figures hysteresis_outer_mv] -0.6 0.05] \
        [dict exists $figures errors]
} -result {1 1 1 1 0}

test cmp-offset-missing {a quantizer without one of its taps errs} -body {
    dict exists [run_deck cmp_offset_missing.sp] errors
} -result 1

cleanupTests
