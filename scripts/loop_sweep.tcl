# Design sweep of the behavioural loop, written as markdown tables
# usage: tclsh scripts/loop_sweep.tcl FOLDER

source [file join [file dirname [file normalize [info script]]] loop_measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "loop_sweep.tcl: give the output folder"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder

# spectrum record
set rate [expr {1.0 / $loop::period}]
set count 65536
set settle 1024
set resolution [expr {$rate / $count}]
set frequency [expr {round(1000.0 / $resolution) * $resolution}]
set amplitude [expr {$loop::full_scale * pow(10, -1 / 20.0)}]
set phases {0.0 1.0 2.0 3.0}

# DC record
set dc_settle 32
set dc_codes 4096

# From the dc bench at tt, vin = 1 V: the first codes after the hold, x1 and x2 when
# rst33 falls, and the thresholds that its quantizer's decisions bracket.
set transistor_codes {4 1 1 2 2 1 3 0 2}
set transistor_release {-0.0294 0.0147}
set kicked_thresholds {}
foreach step {-7 -5 -3 -1 1 3 5 7} {
    set factor [expr {abs($step) == 1 ? 1.0 : 0.72}]
    lappend kicked_thresholds [expr {$step * $loop::unit * $factor}]
}

set lines {}
proc emit {line} {
    global lines
    lappend lines $line
    puts $line
    flush stdout
}

# SNDR of one model over the four starting phases: their mean and range
proc sndr_over_phases {args} {
    global rate count settle frequency amplitude phases
    set model [loop::model {*}$args]
    set figures {}
    foreach phase $phases {
        set input [loop::input amplitude $amplitude frequency $frequency phase $phase]
        set run [loop::run $model $input [expr {$count + $settle}]]
        set codes [lrange [dict get $run codes] $settle end]
        lappend figures [dict get [loop::sndr $codes $rate $frequency] sndr_db]
    }
    set mean [expr {[tcl::mathop::+ {*}$figures] / [llength $figures]}]
    return [format "%.1f (%.1f to %.1f)" $mean [tcl::mathfunc::min {*}$figures] [tcl::mathfunc::max {*}$figures]]
}

proc window_figures {vin args} {
    global dc_settle dc_codes
    set run [loop::run [loop::model {*}$args] [loop::input dc $vin] [expr {$dc_settle + $dc_codes + 15}]]
    set figures [loop::window_share [lrange [dict get $run codes] $dc_settle end] $vin]
    return [format "%.1f %% (%+.2f)" [expr {100 * [dict get $figures share]}] [dict get $figures worst_pct]]
}

emit "# Behavioural loop sweep"
emit ""
emit [format "SNDR at -1 dBFS (%.4f V peak), %.2f Hz, 20 Hz to 20 kHz, %d codes after %d, Hann window;" \
    $amplitude $frequency $count $settle]
emit "mean over starting phases $phases rad, with their range."
emit ""
emit "| RC scale | without Rg (dB) | with Rg (dB) |"
emit "|---|---|---|"
foreach scale {0.76 0.82 0.9 0.95 1.0 1.05 1.1 1.24} {
    emit "| $scale | [sndr_over_phases scale $scale] | [sndr_over_phases scale $scale resonator 1] |"
}

emit ""
emit "SNDR against a1 (R12 divided) and RC scale, without Rg."
emit ""
emit "| a1 factor | RC 1.0 (dB) | RC 1.05 (dB) |"
emit "|---|---|---|"
foreach a1 {0.9 1.0 1.1 1.2} {
    emit "| $a1 | [sndr_over_phases a1 $a1] | [sndr_over_phases a1 $a1 scale 1.05] |"
}

emit ""
emit "Windows of 16 periods reading more than 1 % of full scale off at DC, over $dc_codes codes after"
emit "$dc_settle periods; share of positions and, in parentheses, the worst window in % of full scale."
emit ""
emit "| RC scale | gain error | Rg | +1 V | -1 V |"
emit "|---|---|---|---|---|"
foreach {scale error} {0.82 0.001 1.0 0.001 1.24 0.001 1.0 0.0} {
    foreach resonator {0 1} {
        set options [list scale $scale gain_error $error resonator $resonator]
        emit "| $scale | [expr {100 * $error}] % | [lindex {no yes} $resonator] | [window_figures 1.0 {*}$options] | [window_figures -1.0 {*}$options] |"
    }
}

emit ""
emit "The quantizer as the transistors decide (outer thresholds at 0.72 of nominal), RC 1.0."
emit ""
emit "| Rg | SNDR (dB) | windows +1 V, 0.1 % error | windows +1 V, no error |"
emit "|---|---|---|---|"
foreach resonator {0 1} {
    set options [list resonator $resonator thresholds $kicked_thresholds]
    emit "| [lindex {no yes} $resonator] | [sndr_over_phases {*}$options] | [window_figures 1.0 {*}$options gain_error 0.001] | [window_figures 1.0 {*}$options] |"
}

emit ""
emit "First nine codes at +1 V after the hold, with Rg; the dc bench at tt gives $transistor_codes."
emit ""
emit "| RC scale | thresholds | start | codes | match |"
emit "|---|---|---|---|---|"
proc start_row {scale thresholds label start} {
    global transistor_codes
    set run [loop::run [loop::model scale $scale resonator 1 thresholds $thresholds] [loop::input dc 1.0] 9 start $start]
    set codes [dict get $run codes]
    emit "| $scale | $label | $start | $codes | [expr {$codes eq $transistor_codes ? {yes} : {}}] |"
}
set nominal [dict get [loop::model] thresholds]
foreach scale {0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.90 1.00} {
    start_row $scale $nominal nominal {0.0 0.0}
}
start_row 1.00 $nominal nominal $transistor_release
start_row 1.00 $kicked_thresholds "outer x0.72" {0.0 0.0}
start_row 1.00 $kicked_thresholds "outer x0.72" $transistor_release

set handle [open [file join $folder loop.md] w]
puts $handle [join $lines \n]
close $handle
