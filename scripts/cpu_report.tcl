# Core-minutes of CI's simulations from the runs' logs, by bench

namespace eval ::cpu {}

# CPU seconds that an ngspice log records (scripts/run_cpu.tcl), -1 for an ngspice log
# without a record, or an empty string for a file that is no ngspice log
proc ::cpu::log_seconds {path} {
    if {![file readable $path]} {
        error "cpu: no log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set seconds -1
    foreach line [split $text \n] {
        if {![string match "cpu time:*" $line]} {
            continue
        }
        if {![regexp {^cpu time: ([0-9]+\.?[0-9]*) s$} $line -> seconds]} {
            error "cpu: $path has a garbled line '$line'"
        }
    }
    # one record per ngspice process, so the last line is its total
    if {$seconds < 0 && ![regexp -line {^Circuit: } $text]} {
        return ""
    }
    return $seconds
}

# Every log under a folder, keyed by the first three folders below it
# (configuration, group, bench): runs, seconds, and the logs without a record
proc ::cpu::tally {root} {
    if {![file isdirectory $root]} {
        error "cpu: no folder $root"
    }
    set tally [dict create]
    set pending [list $root]
    while {[llength $pending]} {
        set folder [lindex $pending 0]
        set pending [lrange $pending 1 end]
        lappend pending {*}[lsort [glob -nocomplain -type d -directory $folder *]]
        foreach path [lsort [glob -nocomplain -type f -directory $folder *.log]] {
            set seconds [log_seconds $path]
            if {$seconds eq ""} {
                continue
            }
            set parts [file split [string range $path [string length $root] end]]
            set parts [lrange [lsearch -all -inline -not -exact $parts /] 0 end-1]
            set key [lrange [concat $parts - - -] 0 2]
            if {![dict exists $tally $key]} {
                dict set tally $key [dict create runs 0 seconds 0.0 missing {}]
            }
            dict set tally $key runs [expr {[dict get $tally $key runs] + 1}]
            if {$seconds < 0} {
                dict set tally $key missing [concat [dict get $tally $key missing] [list $path]]
            } else {
                dict set tally $key seconds [expr {[dict get $tally $key seconds] + $seconds}]
            }
        }
    }
    return $tally
}

# Children's user and system time from the second line of bash's 'times'
proc ::cpu::shell_seconds {text} {
    set lines [split [string trim $text] \n]
    set pattern {^([0-9]+)m([0-9]+\.?[0-9]*)s ([0-9]+)m([0-9]+\.?[0-9]*)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [string trim [lindex $lines 1]] -> um us sm ss]} {
        error "cpu: 'times' printed '$text'"
    }
    return [expr {60.0 * ($um + $sm) + $us + $ss}]
}

# The report: one row a bench, largest first, then the totals
proc ::cpu::report {tally wall all} {
    set rows {}
    set total 0.0
    set runs 0
    set missing {}
    dict for {key entry} $tally {
        lappend rows [list {*}$key [dict get $entry runs] [dict get $entry seconds]]
        set total [expr {$total + [dict get $entry seconds]}]
        incr runs [dict get $entry runs]
        lappend missing {*}[dict get $entry missing]
    }
    set lines [list "| configuration | group | bench | runs | core-minutes |" "|---|---|---|---|---|"]
    foreach row [lsort -real -decreasing -index 4 $rows] {
        lassign $row configuration group bench count seconds
        lappend lines [format "| %s | %s | %s | %d | %.1f |" $configuration $group $bench $count [expr {$seconds / 60.0}]]
    }
    lappend lines [format "simulations: %.1f core-minutes in %d ngspice runs (from their logs)" [expr {$total / 60.0}] $runs]
    lappend lines [format "every process of CI: %.1f core-minutes; wall time %.1f minutes" [expr {$all / 60.0}] [expr {$wall / 60.0}]]
    lappend lines "ngspice runs without a CPU record: [llength $missing]"
    foreach path [lrange $missing 0 9] {
        lappend lines "  $path"
    }
    return [join $lines \n]
}

# usage: tclsh scripts/cpu_report.tcl FOLDER WALL_SECONDS TIMES_TEXT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || ![string is double -strict [lindex $argv 1]]} {
        puts stderr "usage: tclsh scripts/cpu_report.tcl FOLDER WALL_SECONDS TIMES_TEXT"
        exit 2
    }
    if {[catch {
        set text [cpu::report [cpu::tally [lindex $argv 0]] [lindex $argv 1] [cpu::shell_seconds [lindex $argv 2]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts $text
}
