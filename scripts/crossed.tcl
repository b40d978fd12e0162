# One block's shortest bench at every crossed corner of corners/crossed.toml
# usage: tclsh scripts/crossed.tcl BENCH (writes build/crossed/BENCH.md; a run that fails is a row
# that says so, and the make target fails after the whole table is written)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config corners/crossed.toml
set corners {fast_cold fast_hot_low slow_cold_high slow_hot_bcs slow_cold_bcs fast_hot_wcs fast_cold_wcs}

lassign $argv bench
if {[llength $argv] != 1} {
    puts stderr "crossed.tcl: usage: crossed.tcl BENCH"
    exit 2
}

file mkdir build/crossed
set report [open build/crossed/$bench.md w]
set failed 0
foreach corner $corners {
    set status [catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output]
    set line ""
    foreach text [split $output \n] {
        if {[string match "$bench $corner:*" $text]} {
            set line [string range $text [string length "$bench $corner: "] end]
        }
    }
    if {$status || $line eq "" || [string match *exited* $line] || [string match *ngspice:* $line]} {
        incr failed
        set line "run failed: [string map {\n { } | /} [string range $output 0 300]]"
    }
    puts $report "| $bench | $corner | [string map {| /} $line] |"
    flush $report
}
close $report
puts "$bench: $failed of [llength $corners] runs failed"
