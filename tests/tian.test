# Tests of the loop-gain measurement shared by the ota1 and ota2 benches

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] decks.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# T = -500/((1 + s/w1)(1 + s/w2)) with f1 = 100 kHz, f2 = 200 MHz crosses at
# 48.59 MHz with 76.46 degrees; the common-mode loop 100 at 1 and 20 MHz
# crosses with 26.53 degrees
test tian-known {an ideal loop gives its computed crossing and margins} -body {
    set figures [run_deck tian_known.sp]
    list [near [dict get $figures ugb_mhz] 48.59 0.2] \
        [near [dict get $figures pm_deg] 76.46 0.3] \
        [near [dict get $figures cm_pm_deg] 26.53 0.3]
} -result {1 1 1}

test tian-no-crossing {a loop that never crosses unity prints the sentinel} -body {
    set figures [run_deck tian_nocross.sp]
    list [dict get $figures ugb_mhz] [dict get $figures pm_deg]
} -result {-1 -1}

test tian-no-break {a deck without its break source errs and prints the sentinel} -body {
    set figures [run_deck tian_nobreak.sp]
    list [dict exists $figures errors] [dict get $figures cm_pm_deg]
} -result {1 -1}

cleanupTests
