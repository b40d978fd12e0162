# Figures of the tune bench from the table its deck wrote

source [file join [file dirname [info script]] measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
set table [measure::read_table [file join $folder tune.dat] {x1p x1n avdd rst33 clkt33 trim33_2 trim33_1 trim33_0}]

# the deck's step of 0.2 V, and the nominal Rin*C1 of 20 k and 25 pF
set figures [measure::tune_figures $table 0.2 500e-9 {3.7e-6 4.5e-6} {4.7e-6 5.5e-6}]
measure::print $figures {trim_code rc_ns rc_err_pct}
