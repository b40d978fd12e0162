# Figures of the wake bench from the table its deck wrote

source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set table [measure::read_table [file join $folder wake.dat] {outp outn vref en dvdd vinref avdd trim33_2 trim33_1 trim33_0 rst33}]
set times [dict get $table time]

# enable is where the en pin crosses half of DVDD
set enable [measure::first_high $times [dict get $table en] [dict get $table dvdd]]

set vin [measure::average $times [dict get $table vinref] $enable [lindex $times end]]
set origin [measure::grid_origin $times [dict get $table outp] [dict get $table vref] $enable]
set figures [measure::wake_figures $table $enable $origin $vin]
dict set figures trim_code [measure::code_at $table {trim33_2 trim33_1 trim33_0} avdd [lindex $times end]]
dict set figures start_us [measure::release_us $times [dict get $table rst33] [dict get $table avdd]]
measure::print $figures {wake_us pop_pct trim_code start_us}
