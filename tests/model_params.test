# Tests of the model's parameters from the block benches

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_params.tcl]
source [file join $here decks.tcl]
set work [file join $here .. build tests model_params]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc ladder_taps {{error 0.0}} {
    set taps [dict create]
    foreach index {1 2 3 4 5 6 7 8} {
        dict set taps tap$index [expr {2.5 * (11 + 2 * $index) / 40.0 + $error}]
    }
    return $taps
}

# Derivations

test rc1-known {the tune bench's residual becomes the RC factor, either sign} -body {
    list [near [params::rc1_factor 1.6135] 1.016135 1e-9] [near [params::rc1_factor -4.2] 0.958 1e-9]
} -result {1 1}

test rc1-sentinel {a tune that never finished fails} -body {
    params::rc1_factor 1000
} -returnCodes error -match glob -result {*sentinel*}

test rc1-garbled {a garbled residual fails} -body {
    params::rc1_factor 1.6x
} -returnCodes error -match glob -result {*no number*}

# x2 ramps under +vstep and then -vstep on x1 at R12*C2 = 1.05 * 1.23 us, with an offset
# slope of 20 kV/s on top that the difference takes out
proc int2_table {rc offset_slope} {
    set times {}
    set x2p {}
    set x2n {}
    set level 0.0
    for {set step 0} {$step <= 260} {incr step} {
        set time [expr {$step * 1e-8}]
        if {$time > 0.6e-6 && $time <= 1.6e-6} {
            set level [expr {$level + 1e-8 * (-0.2 / $rc + $offset_slope)}]
        } elseif {$time > 1.6e-6} {
            set level [expr {$level + 1e-8 * (0.2 / $rc + $offset_slope)}]
        }
        lappend times $time
        lappend x2p [expr {1.25 + $level / 2}]
        lappend x2n [expr {1.25 - $level / 2}]
    }
    return [dict create time $times x2p $x2p x2n $x2n]
}

test rc2-known {two slopes of x2 give R12*C2 over nominal, offset taken out} -body {
    set table [int2_table [expr {1.05 * 1.23e-6}] 2e4]
    near [params::rc2_factor $table 0.2 1.23e-6 {0.7e-6 1.5e-6} {1.7e-6 2.5e-6}] 1.05 1e-9
} -result 1

test rc2-short {a short RC reads below one} -body {
    set table [int2_table [expr {0.9 * 1.23e-6}] -1e4]
    near [params::rc2_factor $table 0.2 1.23e-6 {0.7e-6 1.5e-6} {1.7e-6 2.5e-6}] 0.9 1e-9
} -result 1

test rc2-no-sign-change {slopes that keep their sign fail} -body {
    set table [int2_table [expr {1.23e-6}] 5e5]
    params::rc2_factor $table 0.2 1.23e-6 {0.7e-6 1.5e-6} {1.7e-6 2.5e-6}
} -returnCodes error -match glob -result {*do not change sign*}

test rc2-missing {a table without x2n fails} -body {
    set table [int2_table 1.23e-6 0]
    dict unset table x2n
    params::rc2_factor $table 0.2 1.23e-6 {0.7e-6 1.5e-6} {1.7e-6 2.5e-6}
} -returnCodes error -match glob -result {*x2n*}

# Node voltages that satisfy Kirchhoff at both virtual grounds for Rfb1/Rin = ratio
proc ratio_voltages {ratio} {
    set vgp 1.2499
    set vgn 1.2502
    set fbp 2.5
    set fbnb 2.4998
    set fbn 0.0
    set fbpb 0.0003
    set inp [expr {$vgp - ($fbn + $fbpb - 2 * $vgp) / (2 * $ratio)}]
    set inn [expr {$vgn - ($fbp + $fbnb - 2 * $vgn) / (2 * $ratio)}]
    dict create inp_v $inp inn_v $inn fbp_v $fbp fbn_v $fbn fbpb_v $fbpb fbnb_v $fbnb vgp_v $vgp vgn_v $vgn
}

test gain-known {a ratio 0.2 % above 65/64 reads +0.002, one 0.3 % below -0.003} -body {
    list [near [params::gain_error [ratio_voltages [expr {65 / 64.0 * 1.002}]]] 0.002 1e-12] \
        [near [params::gain_error [ratio_voltages [expr {65 / 64.0 * 0.997}]]] -0.003 1e-12]
} -result {1 1}

test gain-missing {a missing node voltage fails} -body {
    params::gain_error [dict remove [ratio_voltages 1.0] vgn_v]
} -returnCodes error -match glob -result {*no vgn_v*}

test gain-garbled {a garbled node voltage fails} -body {
    params::gain_error [dict replace [ratio_voltages 1.0] fbp_v 2..5]
} -returnCodes error -match glob -result {*no number*}

test thresholds-known {taps plus the outer offset scaled to each place, mirrored below zero} -body {
    set values [params::thresholds [ladder_taps 0.0002] 14.0]
    set expected {-0.889 -0.635 -0.381 -0.127 0.127 0.381 0.635 0.889}
    set result {}
    foreach value $values wanted $expected {
        lappend result [near $value $wanted 1e-12]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test thresholds-inward {a negative offset pulls every threshold in} -body {
    set values [params::thresholds [ladder_taps] -7.0]
    list [near [lindex $values 0] -0.868 1e-12] [near [lindex $values 4] 0.124 1e-12]
} -result {1 1}

test thresholds-sentinel {an offset outside the search fails} -body {
    params::thresholds [ladder_taps] 1000
} -returnCodes error -match glob -result {*sentinel*}

test thresholds-missing {a missing tap fails} -body {
    params::thresholds [dict remove [ladder_taps] tap6] 14.0
} -returnCodes error -match glob -result {*no tap6*}

test thresholds-order {thresholds that cross fail} -body {
    params::thresholds [ladder_taps] -1000.5
} -returnCodes error -match glob -result {*do not ascend*}

test hysteresis-known {millivolts to volts, either sign} -body {
    list [near [params::hysteresis 4.5] 0.0045 1e-12] [near [params::hysteresis -1.5] -0.0015 1e-12]
} -result {1 1}

test hysteresis-sentinel {a hysteresis outside the search fails} -body {
    params::hysteresis 1000
} -returnCodes error -match glob -result {*sentinel*}

test ron-known {the mean of both last stages} -body {
    near [params::ron 33.47 28.04] 30.755 1e-9
} -result 1

test ron-garbled {a negative Ron fails} -body {
    params::ron 33.47 -28.04
} -returnCodes error -match glob -result {*ron_n_ohm*}

test noise-known {8.7541 uVrms over 20 Hz to 20 kHz is 61.93 nV/rtHz} -body {
    near [params::noise_nv 8.7541] [expr {8754.1 / sqrt(19980)}] 1e-9
} -result 1

test noise-sentinel {the noise bench's sentinel fails} -body {
    params::noise_nv 1000
} -returnCodes error -match glob -result {*sentinel*}

test ota-sentinel {an ota bench without a crossing fails} -body {
    params::ota {ugb_mhz 63.6 a0_db 87.0 swing_v -1}
} -returnCodes error -match glob -result {*swing_v*}

# Reading runs

set log {ugb                 =  6.364780e+07
ugb_mhz = 63.648
tap1                =  8.127317e-01 from=  1.800000e-06 to=  1.901532e-06
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
a0_db = nan
twice = 1
twice = 2
}

test figures-known {figures print and meas lines} -body {
    params::figures $log {ugb_mhz tap1}
} -result {ugb_mhz 63.648 tap1 8.127317e-01}

test figures-missing {a figure never printed fails} -body {
    params::figures $log {pm_deg}
} -returnCodes error -match glob -result {*printed no pm_deg*}

test figures-twice {a figure printed twice fails} -body {
    params::figures $log {twice}
} -returnCodes error -match glob -result {*2 times*}

test figures-nan {a nan fails} -body {
    params::figures $log {a0_db}
} -returnCodes error -match glob -result {*no number*}

test failures-found {ngspice's error lines void a run} -body {
    list [llength [params::failures "tap1 = 1\nError: no such vector as v(x)\n"]] \
        [llength [params::failures "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n"]] \
        [llength [params::failures "tap1 = 1\nNote: Simulation executed from .control section\n"]]
} -result {1 1 0}

test ordered-known {every key in the contract's order} -body {
    set values [dict create]
    foreach key [lreverse $params::keys] {
        dict set values $key 1.0
    }
    expr {[dict keys [params::ordered $values]] eq [list {*}$params::keys]}
} -result 1

test ordered-missing {a missing key fails} -body {
    set values [dict create]
    foreach key [lrange $params::keys 1 end] {
        dict set values $key 1.0
    }
    params::ordered $values
} -returnCodes error -match glob -result {*no vref_v*}

test ordered-extra {an extra key fails} -body {
    set values [dict create offset_v 0.0]
    foreach key $params::keys {
        dict set values $key 1.0
    }
    params::ordered $values
} -returnCodes error -match glob -result {*offset_v is no key*}

# Decks

test body-dc {the dc deck with its input set, includes written in place and ROOT set} -body {
    lassign [params::body dc [list {^\.param vin=1\.0 vcm_in=1\.25$} ".param vin=-1.0 vcm_in=1.25"]] title text
    list $title [regexp -line {^\.param vin=-1\.0 vcm_in=1\.25$} $text] \
        [regexp -nocase -line {^\s*\.include} $text] [string match "*$params::root/build/logic/krimo_pwm.so*" $text] \
        [string match {*$ROOT*} $text]
} -result {{Krimo whole macro: DC transfer from power-on with en high} 1 0 1 0}

test body-no-match {a replacement that matches nothing fails} -body {
    params::body dc {{^\.param vin=2\.0} ".param vin=1.0"}
} -returnCodes error -match glob -result {*matches 0 times*}

test cells-missing {a cell that the netlist lacks fails} -body {
    file mkdir $work
    set netlist [file join $work cells.spice]
    set handle [open $netlist w]
    puts $handle ".subckt krimo_drv vref vss in inb out outb\n.ends krimo_drv"
    close $handle
    params::check_cells "xdrv vref vss a b c d krimo_drv\nxinv y a dvdd vss sg13g2_inv_1" $netlist
} -returnCodes error -match glob -result {*no sg13g2_inv_1*}

# The transistors' side of the match: dc.tcl's transfer with its sign

proc dc_folder {name vin} {
    set folder [file join $::work $name]
    file mkdir $folder
    set handle [open [file join $folder dc.dat] w]
    puts $handle "time v(outp) v(outn) v(vref) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) power v(vinref) v(xdut.rst33) v(avdd) v(xdut.trim33_2) v(xdut.trim33_1) v(xdut.trim33_0)"
    foreach time {0 1e-6 2e-6 4e-6 8e-6 12e-6 16e-6} {
        set reset [expr {$time < 3e-6 ? 3.3 : 0.0}]
        puts $handle "$time 1.5 1.0 2.5 1.25 1.25 1.25 1.25 0.004 $vin $reset 3.3 3.3 0 0"
    }
    close $handle
    return $folder
}

test transfer-sign {a duty below the input reads negative, above it positive, as large as transfer_pct} -body {
    # y = 0.5 V, so y/G = 0.49231 V against 0.5 V and against 0.48 V
    set low [measure::dc_run [dc_folder below 0.5] 8e-6]
    set high [measure::dc_run [dc_folder above 0.48] 8e-6]
    list [near [params::signed_transfer [dict get $low offset_mv]] [expr {-100 * (0.5 - 0.5 * 64 / 65.0) / 2}] 1e-9] \
        [near [params::signed_transfer [dict get $high offset_mv]] [expr {100 * (0.5 * 64 / 65.0 - 0.48) / 2}] 1e-9] \
        [near [expr {abs([params::signed_transfer [dict get $low offset_mv]])}] [dict get $low transfer_pct] 1e-12]
} -result {1 1 1}

test transfer-missing {a run without its table fails} -body {
    file delete -force [file join $work empty]
    file mkdir [file join $work empty]
    measure::dc_run [file join $work empty] 8e-6
} -returnCodes error -match glob -result {*no table*}

# A dc_steps table: outp - outn is y[k] volts in window k (6, 15 and 24 us on), x1 flat
proc steps_folder {name inputs outputs} {
    set folder [file join $::work $name]
    file mkdir $folder
    set handle [open [file join $folder dc.dat] w]
    puts $handle "time v(outp) v(outn) v(vref) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) power v(vinref) v(xdut.rst33) v(avdd) v(xdut.trim33_2) v(xdut.trim33_1) v(xdut.trim33_0)"
    set rows {{0 0} {4e-6 0} {5e-6 0} {14.4e-6 0} {14.5e-6 1} {23.4e-6 1} {23.5e-6 2} {32e-6 2}}
    foreach row $rows {
        lassign $row time window
        set reset [expr {$time < 4e-6 ? 3.3 : 0.0}]
        set y [lindex $outputs $window]
        puts $handle "$time [expr {1.25 + $y / 2}] [expr {1.25 - $y / 2}] 2.5 1.25 1.25 1.25 1.25 0.004 [lindex $inputs $window] $reset 3.3 3.3 0 0"
    }
    close $handle
    return $folder
}

test steps-known {each window's signed transfer, with the input of its own window} -body {
    # y = -0.98, 0.0 and 1.02 V, so y/G = -0.964923, 0 and 1.004308 V
    set result [params::step_transfers [steps_folder steps {-1.0 0.0 1.0} {-0.98 0.0 1.02}]]
    list [near [dict get $result -1.0 transfer_pct] [expr {100 * (1 - 0.98 * 64 / 65.0) / 2}] 1e-9] \
        [near [dict get $result 0.0 transfer_pct] 0.0 1e-12] \
        [near [dict get $result 1.0 transfer_pct] [expr {100 * (1.02 * 64 / 65.0 - 1) / 2}] 1e-9]
} -result {1 1 1}

test steps-order {swapped steps read with swapped signs, each in its own window} -body {
    set result [params::step_transfers [steps_folder swapped {-1.0 0.0 1.0} {-1.02 0.0 0.98}]]
    list [expr {[dict get $result -1.0 transfer_pct] < 0}] [expr {[dict get $result 1.0 transfer_pct] < 0}] \
        [near [dict get $result -1.0 transfer_pct] [expr {-100 * (1.02 * 64 / 65.0 - 1) / 2}] 1e-9]
} -result {1 1 1}

test steps-wrong-input {a window that holds another input fails} -body {
    params::step_transfers [steps_folder late {-1.0 -1.0 1.0} {-1.0 -1.0 1.0}]
} -returnCodes error -match glob -result {*window from 15.0 us holds -1 V, not 0.0 V}

test steps-missing {a run without its table fails} -body {
    file delete -force [file join $work nosteps]
    file mkdir [file join $work nosteps]
    params::step_transfers [file join $work nosteps]
} -returnCodes error -match glob -result {*no table*}

test extract-outside {outside signoff the extraction fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {params::extract} message]
    array set ::env $saved
    list $status $message
} -result {1 {params: SIGNOFF_DIR is not set; run through signoff}}

# The bench includes with known answers

test ota-gain-known {80 dB, and the swing of the side that clips first, in either order} -body {
    set positive [run_deck ota_gain_known.sp]
    set negative [run_deck ota_gain_known_negative.sp]
    list [near [dict get $positive a0_db] 80.0 0.01] [near [dict get $positive swing_v] 1.4142 0.002] \
        [near [dict get $negative a0_db] 80.0 0.01] [near [dict get $negative swing_v] 1.4142 0.002] \
        [dict exists $positive errors] [dict exists $negative errors]
} -result {1 1 1 1 0 0}

test ota-gain-flat {a gain that never halves prints the sentinel} -body {
    dict get [run_deck ota_gain_flat.sp] swing_v
} -result -1

test ota-gain-missing {an instance without virtual grounds errs} -body {
    dict exists [run_deck ota_gain_missing.sp] errors
} -result 1

# Six halvings of +-48 mV leave each threshold within 0.75 mV, each hysteresis within 1.5 mV
test thresholds-deck-known {offsets and hysteresis of both signs, upper comparators} -body {
    set figures [run_deck thresholds_known.sp]
    list [near [dict get $figures offset_th4_mv] -2.0 0.75] [near [dict get $figures hysteresis_th4_mv] 3.0 1.5] \
        [near [dict get $figures offset_th7_mv] 5.0 0.75] [near [dict get $figures hysteresis_th7_mv] -2.0 1.5] \
        [dict exists $figures errors]
} -result {1 1 1 1 0}

test thresholds-deck-low {the same on the lower comparators} -body {
    set figures [run_deck thresholds_known_low.sp]
    list [near [dict get $figures offset_th0_mv] -4.0 0.75] [near [dict get $figures hysteresis_th0_mv] 2.0 1.5] \
        [near [dict get $figures offset_th3_mv] 1.5 0.75] [near [dict get $figures hysteresis_th3_mv] -3.0 1.5] \
        [dict exists $figures errors]
} -result {1 1 1 1 0}

test thresholds-deck-outside {a threshold outside the search prints the sentinel} -body {
    set figures [run_deck thresholds_outside.sp]
    list [dict get $figures offset_th7_mv] [dict get $figures hysteresis_th7_mv] [near [dict get $figures offset_th4_mv] -2.0 0.75]
} -result {1.000000e+03 1.000000e+03 1}

test thresholds-deck-missing {a quantizer without its top tap errs} -body {
    dict exists [run_deck thresholds_missing.sp] errors
} -result 1

cleanupTests
