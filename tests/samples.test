# Tests of the per-run table of recorded sweeps

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set work [file join $root build tests samples]

proc make_runs {runs} {
    file delete -force $::work
    foreach {name log} $runs {
        file mkdir [file join $::work $name]
        set handle [open [file join $::work $name post.log] w]
        puts -nonewline $handle $log
        close $handle
    }
}

proc table {args} {
    set status [catch {exec tclsh [file join $::root scripts samples.tcl] $::work {*}$args} output]
    return [list $status $output]
}

test samples-rows {one row per run, in sample order, figures in the order asked} -body {
    make_runs {tt_sample_10 "wake_us = 12.5\npop_pct = 0.5\n" tt_sample_2 "pop_pct = 1.93\nwake_us = 20.6\n"}
    table pop_pct wake_us
} -result {0 {| run | pop_pct | wake_us |
|---|---|---|
| tt_sample_2 | 1.93 | 20.6 |
| tt_sample_10 | 0.5 | 12.5 |}}

test samples-missing {a run without a figure fails and shows none} -body {
    make_runs {tt_sample_1 "wake_us = 12.5\n" tt_sample_2 "wake_us = 13\npop_pct = 0.1\n"}
    lindex [table wake_us pop_pct] 0
} -result 1

test samples-no-folder {a folder that is not there fails} -body {
    file delete -force $::work
    lindex [table wake_us] 0
} -result 1

cleanupTests
