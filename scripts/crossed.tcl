# Each block's shortest bench at the crossed corners of corners/crossed.toml
# usage: tclsh scripts/crossed.tcl (writes build/crossed/crossed.md; exit 1 when a run fails)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config corners/crossed.toml
set corners {fast_cold fast_hot_low slow_cold_high slow_hot_bcs slow_cold_bcs fast_hot_wcs fast_cold_wcs}
set benches {bias por ota1 ota2 noise cmp cmpt rctune ladder levels drv cosim tune}

file mkdir build/crossed
set report [open build/crossed/crossed.md w]
puts $report "| bench | corner | figures |"
puts $report "|---|---|---|"
set failed 0
foreach bench $benches {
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
        puts "$bench $corner: $line"
    }
}
close $report
puts "crossed: $failed runs failed; table in build/crossed/crossed.md"
exit [expr {$failed > 0}]
