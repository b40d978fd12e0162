# Datasheet curve: wake-up at zero input from the wake bench's table
# usage: tclsh scripts/plot_wake.tcl FOLDER_WITH_WAKE_DAT OUTPUT.png

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] chart.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_wake.tcl FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output
set table [measure::read_table [file join $folder wake.dat] {outp outn vref en dvdd vinref avdd trim33_2 trim33_1 trim33_0 rst33}]
set times [dict get $table time]
set enable [measure::first_high $times [dict get $table en] [dict get $table dvdd]]
set origin [measure::grid_origin $times [dict get $table outp] [dict get $table vref] $enable]
set y [measure::difference [dict get $table outp] [dict get $table outn]]
set vref [lindex [dict get $table vref] end]

# each period's duty of outp and outn, and the 16-period average of the
# differential output, input-referred, magnified ten times
set duty_p {}
foreach entry [measure::period_averages $times [measure::ratio [dict get $table outp] [dict get $table vref]] $origin 500e-9] {
    lappend duty_p [expr {1e6 * [lindex $entry 1]}] [expr {100.0 * [lindex $entry 2]}]
}
set duty_n {}
foreach entry [measure::period_averages $times [measure::ratio [dict get $table outn] [dict get $table vref]] $origin 500e-9] {
    lappend duty_n [expr {1e6 * [lindex $entry 1]}] [expr {100.0 * [lindex $entry 2]}]
}
set sliding {}
set sums {}
foreach entry [measure::period_averages $times $y $origin 500e-9] {
    lappend sums [expr {100.0 * [lindex $entry 2] / (65.0 / 64.0) / 2.0}]
    if {[llength $sums] >= 16} {
        lappend sliding [expr {1e6 * [lindex $entry 1]}] [expr {10.0 * [tcl::mathop::+ {*}[lrange $sums end-15 end]] / 16.0}]
    }
}

# enable and integrator reset as steps
set steps {}
set reset {}
set last_en -1
set last_rst -1
foreach time $times en [dict get $table en] dvdd [dict get $table dvdd] rst [dict get $table rst33] avdd [dict get $table avdd] {
    set en_level [expr {$en > 0.5 * $dvdd ? 105.0 : -5.0}]
    set rst_level [expr {$rst > 0.5 * $avdd ? 95.0 : -5.0}]
    if {$en_level != $last_en} {
        lappend steps [expr {1e6 * $time}] $last_en [expr {1e6 * $time}] $en_level
        set last_en $en_level
    }
    if {$rst_level != $last_rst} {
        lappend reset [expr {1e6 * $time}] $last_rst [expr {1e6 * $time}] $rst_level
        set last_rst $rst_level
    }
}
lappend steps [expr {1e6 * [lindex $times end]}] $last_en
lappend reset [expr {1e6 * [lindex $times end]}] $last_rst
set steps [lrange $steps 2 end]
set reset [lrange $reset 2 end]

chart::chart $output [list \
    [dict create name "outp duty (%)" points $duty_p style dots] \
    [dict create name "outn duty (%)" points $duty_n] \
    [dict create name "16-period average x 10 (% FS)" points $sliding] \
    [dict create name "en" points $steps] \
    [dict create name "integrator reset" points $reset]] \
    title "Wake-up at zero input, tt (wake bench)" xlabel "time (us)" ylabel "duty (%), average x 10 (% FS)" \
    yrange {-10 160} legend top-right
puts $output
