# Tests of the CPU-time report that .ci/run prints

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts cpu_report.tcl]
set cases [file join $root tests cases cpu]

test cpu-log-known {a log's record in seconds} -body {
    cpu::log_seconds [file join $cases krimo spec dc tt_vin_1.0 run.log]
} -result 150.50

test cpu-log-none {an ngspice log without a record reads -1} -body {
    cpu::log_seconds [file join $cases krimo_int1 spec ota1 slow_hot run.log]
} -result -1

test cpu-log-other {a command's own log is no ngspice run} -body {
    cpu::log_seconds [file join $cases krimo spec model tt run.log]
} -result {}

test cpu-log-garbled {a record that is no number fails} -setup {
    set path [makeFile "\nCircuit: x\ncpu time: twelve s\n" garbled.log]
} -body {
    cpu::log_seconds $path
} -cleanup {
    removeFile garbled.log
} -returnCodes error -match glob -result {cpu: * has a garbled line 'cpu time: twelve s'}

test cpu-log-missing {a log that is not there fails} -body {
    cpu::log_seconds [file join $cases nothing.log]
} -returnCodes error -match glob -result {cpu: no log at *}

test cpu-tally-known {runs and seconds by configuration, group and bench} -body {
    set tally [cpu::tally $cases]
    list [dict get $tally {krimo spec dc} runs] [dict get $tally {krimo spec dc} seconds] \
        [dict get $tally {krimo spec model} runs] [dict get $tally {krimo spec model} seconds] \
        [dict get $tally {krimo_int1 spec ota1} runs] [llength [dict get $tally {krimo_int1 spec ota1} missing]]
} -result {2 180.0 2 18.0 1 1}

test cpu-tally-missing {a folder that is not there fails} -body {
    cpu::tally [file join $cases nowhere]
} -returnCodes error -match glob -result {cpu: no folder *}

test cpu-times-known {children's user and system time from bash's times} -body {
    cpu::shell_seconds "0m0.012s 0m0.004s\n12m30.500s 1m29.500s"
} -result 840.0

test cpu-times-shell-only {the shell's own line alone does not count} -body {
    cpu::shell_seconds "0m0.012s 0m0.004s"
} -returnCodes error -match glob -result {cpu: 'times' printed *}

test cpu-times-garbled {a line that is no time fails} -body {
    cpu::shell_seconds "0m0.012s 0m0.004s\nlong"
} -returnCodes error -match glob -result {cpu: 'times' printed *}

test cpu-report-known {the largest bench comes first, with the totals below} -body {
    set lines [split [cpu::report [cpu::tally $cases] 600 900] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines end-3] [lindex $lines end-2] [lindex $lines end-1] [lindex $lines end]
} -match glob -result {{| krimo | spec | dc | 2 | 3.0 |} {| krimo | spec | model | 2 | 0.3 |} {simulations: 3.3 core-minutes in 5 ngspice runs (from their logs)} {every process of CI: 15.0 core-minutes; wall time 10.0 minutes} {ngspice runs without a CPU record: 1} {  */krimo_int1/spec/ota1/slow_hot/run.log}}

test cpu-report-order {the order of the benches follows their time, not their names} -body {
    set tally [dict create {a spec first} {runs 1 seconds 60.0 missing {}} {a spec second} {runs 1 seconds 120.0 missing {}}]
    set one [lindex [split [cpu::report $tally 1 1] \n] 2]
    set tally [dict create {a spec second} {runs 1 seconds 120.0 missing {}} {a spec first} {runs 1 seconds 60.0 missing {}}]
    list $one [lindex [split [cpu::report $tally 1 1] \n] 2]
} -result {{| a | spec | second | 1 | 2.0 |} {| a | spec | second | 1 | 2.0 |}}

cleanupTests
