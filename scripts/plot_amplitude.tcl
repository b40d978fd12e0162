# Datasheet curve: the model's SNDR against amplitude from the sweep's table
# usage: tclsh scripts/plot_amplitude.tcl AMPLITUDE.md OUTPUT.png

source [file join [file dirname [file normalize [info script]]] chart.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_amplitude.tcl AMPLITUDE.md OUTPUT.png"
    exit 2
}
lassign $argv table output
set handle [open $table]
set text [read $handle]
close $handle
set points {}
foreach {-> amplitude sndr} [regexp -all -inline -line {^\| (-?[0-9.]+) \| (-?[0-9.]+) \|$} $text] {
    lappend points $amplitude $sndr
}
if {[llength $points] < 4} {
    error "plot_amplitude: no amplitude rows in $table"
}
chart::chart $output [list \
    [dict create name "model, nominal parameters" points $points] \
    [dict create name "the specification's 85 dB at -1 dBFS" points {-1 85} style dots]] \
    title "SNDR against amplitude, 1 kHz, 20 Hz to 20 kHz (model)" \
    xlabel "input amplitude (dBFS)" ylabel "SNDR (dB)" yrange {-30 100} legend bottom-right
puts $output
