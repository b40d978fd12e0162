# Prints the CPU time of the ngspice process that runs this script through its shell command

# Fields of /proc/PID/stat after the command name: state, parent, ..., user and system ticks
proc process_stat {pid} {
    set handle [open /proc/$pid/stat]
    set text [read $handle]
    close $handle
    set open [string first ( $text]
    set close [string last ) $text]
    if {$open < 0 || $close < $open} {
        error "run_cpu: /proc/$pid/stat is garbled"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    return [list [string range $text [expr {$open + 1}] [expr {$close - 1}]] \
        [lindex $fields 1] [lindex $fields 11] [lindex $fields 12]]
}

# ngspice starts a shell, which starts tclsh, so walk up until ngspice
set pid [pid]
for {set step 0} {$step < 4} {incr step} {
    lassign [process_stat $pid] name parent user system
    if {$name eq "ngspice"} {
        set ticks [exec getconf CLK_TCK]
        puts [format "cpu time: %.2f s" [expr {double($user + $system) / $ticks}]]
        exit 0
    }
    set pid $parent
}
puts stderr "run_cpu: no ngspice among the parents of [pid]"
exit 1
