# Datasheet curve: DC transfer error of the model over the input range, with the
# transistors' points from a match bench run
# usage: tclsh scripts/plot_transfer.tcl MATCH_RUN_FOLDER OUTPUT.png

source [file join [file dirname [file normalize [info script]]] model_measure.tcl]
source [file join [file dirname [file normalize [info script]]] chart.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_transfer.tcl MATCH_RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output
set parameters [model::read_params [file join $folder model parameters.txt]]

# the transistors' signed transfer as the match bench printed it
set handle [open [file join $folder command.log]]
set log [read $handle]
close $handle
set transistors {}
foreach vin {-1.0 0.0 1.0} name {m1 0 p1} {
    if {![regexp -line "^transistors_pct_$name = (\\S+)\$" $log -> value]} {
        error "plot_transfer: the match run printed no transistors_pct_$name"
    }
    lappend transistors $vin $value
}

# the model from -1.6 to +1.6 V, the window and its correction as the dc bench reads them
set work [file join [file dirname $output] .. build plots transfer]
file delete -force $work
set periods [expr {int(ceil($::model::window_start_ns / 500.0)) + $::model::window_periods + 8}]
set model {}
for {set step -8} {$step <= 8} {incr step} {
    set vin [expr {0.2 * $step}]
    set record [model::run $work $parameters [list dc $vin] $periods 1 dc_$step]
    lappend model $vin [dict get [model::transfer $record $vin] transfer_pct]
}

chart::chart $output [list \
    [dict create name "model, parameters from the block benches" points $model] \
    [dict create name "transistors (int1 extracted)" points $transistors style dots]] \
    title "DC transfer error at tt (16-period window at 8 us, charge-corrected)" \
    xlabel "differential input (V)" ylabel "error (% FS)" yrange {-0.2 0.2}
puts $output
