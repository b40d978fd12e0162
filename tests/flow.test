# Tests of the readers behind the flow bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_parse.tcl]
set cases [file join $here cases]

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# slack
test flow-slack-known {setup and hold as report_worst_slack printed them} -body {
    set text [case flow_sta_known.txt]
    list [worst_slack $text max] [worst_slack $text min] [corner_slack $text]
} -result {3.8258 0.2920 0.292}

test flow-slack-several {the worst of several lines, wherever it stands} -body {
    set text [case flow_sta_several.txt]
    list [worst_slack $text max] [worst_slack $text min]
} -result {2.2500 0.1232}

test flow-slack-orders {the worst of two, in both orders, negative too} -body {
    list [worst_slack "worst slack max 1.5\nworst slack max -0.75\n" max] \
        [worst_slack "worst slack max -0.75\nworst slack max 1.5\n" max]
} -result {-0.75 -0.75}

test flow-slack-corner-orders {setup worse than hold, and hold worse than setup} -body {
    list [corner_slack "worst slack max 0.2\nworst slack min 3.5\n"] \
        [corner_slack "worst slack max 3.5\nworst slack min 0.2\n"]
} -result {0.2 0.2}

test flow-slack-garbled {an infinite slack is not a figure} -body {
    worst_slack [case flow_sta_garbled.txt] max
} -returnCodes error -match glob -result {not a number*}

test flow-slack-missing {no slack line fails} -body {
    corner_slack [case flow_sta_missing.txt]
} -returnCodes error -result {no 'worst slack max' line}

# routing
test flow-route-known {the count after the last iteration, matched by the report} -body {
    route_violations [case flow_route_known.txt] [case flow_drc_two.rpt]
} -result 2

test flow-route-report-disagrees {an empty report against a count of 2 fails} -body {
    route_violations [case flow_route_known.txt] ""
} -returnCodes error -result {detailed routing counted 2 violations and its report lists 0}

test flow-route-unfinished {a route that did not complete fails} -body {
    route_violations [case flow_route_unfinished.txt] ""
} -returnCodes error -result {detailed routing did not complete}

test flow-route-garbled {a count that is not a number fails} -body {
    route_violations [case flow_route_garbled.txt] ""
} -returnCodes error -result {violation count is not an integer: 'many'}

test flow-antenna-known {the last antenna check counts} -body {
    antenna_violations [case flow_route_known.txt]
} -result 1

test flow-antenna-missing {a log with no antenna check fails} -body {
    antenna_violations [case flow_route_unfinished.txt]
} -returnCodes error -result {no antenna check in the log}

test flow-antenna-garbled {an antenna count that is not a number fails} -body {
    antenna_violations [case flow_route_garbled.txt]
} -returnCodes error -result {antenna count is not an integer: 'some'}

# power
test flow-power-slow {the slow table's total in mW, past a path's Corner line} -body {
    format %.4f [total_power_mw [case flow_finish_known.rpt] slow]
} -result 0.0372

test flow-power-fast {the fast table is a different one} -body {
    format %.4f [total_power_mw [case flow_finish_known.rpt] fast]
} -result 0.0551

test flow-power-garbled {a total that is not a number fails} -body {
    total_power_mw [case flow_finish_garbled.rpt] slow
} -returnCodes error -match glob -result {not a number*}

test flow-power-missing {a report without report_power fails} -body {
    total_power_mw [case flow_finish_nopower.rpt] slow
} -returnCodes error -result {no report_power section}

test flow-power-corner-missing {a corner that is not there fails} -body {
    total_power_mw [case flow_finish_known.rpt] typical
} -returnCodes error -result {no report_power for corner typical}

# annotation and set-up
test flow-annotation-known {drivers of both lists, loads left out} -body {
    unannotated_drivers [case flow_annotation_known.rpt]
} -result {clkload0/Y clkload1/Y {in\[3\]} clkbuf_0_clk/X}

test flow-annotation-garbled {a list shorter than its count fails} -body {
    unannotated_drivers [case flow_annotation_garbled.rpt]
} -returnCodes error -result {annotation report lists 2 drivers where it counted 3}

test flow-annotation-empty {an empty report fails} -body {
    unannotated_drivers ""
} -returnCodes error -result {annotation report is incomplete}

test flow-setup-clean {check_setup with nothing to say} -body {
    setup_problems "\n"
} -result {}

test flow-setup-problems {each line check_setup prints is a problem} -body {
    setup_problems "Warning: There are 2 unconstrained endpoints.\n  out\[3\]\n"
} -result {{Warning: There are 2 unconstrained endpoints.} {out[3]}}

test flow-figure-once {a figure line read once} -body {
    figure_line [case flow_sta_known.txt] unannotated_drivers
} -result 0

test flow-figure-twice {a figure printed twice fails} -body {
    figure_line "unannotated_drivers = 0\nunannotated_drivers = 3\n" unannotated_drivers
} -returnCodes error -result {no single 'unannotated_drivers = N' line}

# the flow's configuration
test flow-variable-known {the files of one print-NAME line} -body {
    make_variable "SLOW_LIB_FILES: /lib/slow.lib /lib/macro_slow.lib \nFAST_LIB_FILES: /lib/fast.lib \n" FAST_LIB_FILES
} -result /lib/fast.lib

test flow-variable-empty {an empty list fails} -body {
    make_variable "SLOW_LIB_FILES: \n" SLOW_LIB_FILES
} -returnCodes error -result {SLOW_LIB_FILES is empty}

test flow-variable-missing {a variable that was not printed fails} -body {
    make_variable "FAST_LIB_FILES: /lib/fast.lib\n" SLOW_LIB_FILES
} -returnCodes error -result {no single 'SLOW_LIB_FILES:' line}

cleanupTests
