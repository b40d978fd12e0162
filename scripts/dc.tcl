# Figures of the dc bench from the table its deck wrote

source [file join [file dirname [info script]] measure.tcl]

# usage as a post script: no arguments; by hand: tclsh scripts/dc.tcl FOLDER [WINDOW_START]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set table [measure::read_table [file join $folder dc.dat] {outp outn vref x1p x1n x2p x2n power vinref rst33 avdd trim33_2 trim33_1 trim33_0}]
set times [dict get $table time]

# the plan's window and first-integrator values; a run with a slow supply ramp
# gives its own window start
set from [expr {[llength $argv] > 1 ? [lindex $argv 1] : 8e-6}]
set to [expr {$from + 8e-6}]
set rin 20e3
set c1 25e-12

set vin [measure::average $times [dict get $table vinref] $from $to]
set figures [measure::dc_figures $table $vin $from $to $rin $c1]
dict set figures power_mw [expr {1e3 * [measure::average $times [dict get $table power] $from $to]}]
set x1 [measure::difference [dict get $table x1p] [dict get $table x1n]]
set x2 [measure::difference [dict get $table x2p] [dict get $table x2n]]
dict set figures x1_max_v [measure::largest_magnitude $times $x1 [expr {$from - 2e-6}] $to]
dict set figures x2_max_v [measure::largest_magnitude $times $x2 [expr {$from - 2e-6}] $to]

# the loop's start after power-on, and the trim code at the banks' gates
dict set figures start_us [measure::release_us $times [dict get $table rst33] [dict get $table avdd]]
dict set figures trim_code [measure::code_at $table {trim33_2 trim33_1 trim33_0} avdd $to]
measure::print $figures {err_pct transfer_pct offset_mv power_mw x1_max_v x2_max_v duty start_us trim_code}
