# Figures of the dc bench from the table its deck wrote

source [file join [file dirname [info script]] measure.tcl]

# usage as a post script: no arguments; by hand: tclsh scripts/dc.tcl FOLDER [WINDOW_START]
# A run with a slow supply ramp gives its own window start.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set from [expr {[llength $argv] > 1 ? [lindex $argv 1] : 8e-6}]
measure::print [measure::dc_run $folder $from] {err_pct transfer_pct offset_mv power_mw x1_max_v x2_max_v duty start_us trim_code}
