# Tests of the match bench's gap between the model and the transistors

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts match.tcl]

test match-gap-known {the largest signed difference over the inputs} -body {
    format %.4f [match_gap {-1.0 0.10 0.0 -0.02 1.0 0.05} {-1.0 -0.30 0.0 0.01 1.0 0.04}]
} -result 0.4000

test match-gap-order {the worst input wins wherever it stands} -body {
    list [format %.3f [match_gap {-1.0 0.6 1.0 0.0} {-1.0 0.0 1.0 0.2}]] \
         [format %.3f [match_gap {-1.0 0.0 1.0 0.6} {-1.0 0.2 1.0 0.0}]]
} -result {0.600 0.600}

test match-gap-sign {a gap across zero is the sum of both sides, not their difference} -body {
    format %.3f [match_gap {0.0 0.3} {0.0 -0.3}]
} -result 0.600

test match-gap-missing {an input the transistors lack fails} -body {
    match_gap {-1.0 0.1 1.0 0.1} {-1.0 0.1}
} -returnCodes error -match glob -result {match: the model has inputs*}

test match-gap-garbled {a transfer that is no number fails} -body {
    match_gap {0.0 0.1} {0.0 nan}
} -returnCodes error -match glob -result {match: transfer 'nan'*}

test match-gap-empty {no inputs at all fails} -body {
    match_gap {} {}
} -returnCodes error -match glob -result {match: the model has inputs*}

cleanupTests
