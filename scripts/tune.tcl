# Figures of the tune bench from the table its deck wrote

source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
measure::print [measure::tune_run $folder] {trim_code rc_ns rc_err_pct}
