# Tests of the real-number model, its parameters, record and figures

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_measure.tcl]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]
set work [file join $here .. build model tests]
file delete -force $work
set nominal [model::read_params [file join $cases model_nominal.txt]]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A-weighting

test a-weighting {IEC 61672 A-weighting at 1 kHz, 100 Hz and 10 kHz} -body {
    lmap frequency {1000 100 10000} {format %.1f [model::a_weighting_db $frequency]}
} -result {0.0 -19.1 -2.5}

test a-weighting-garbled {a frequency that is no positive number fails} -body {
    list [catch {model::a_weighting_db abc}] [catch {model::a_weighting_db 0}] [catch {model::a_weighting_db -5}]
} -result {1 1 1}

# Spectrum and noise

# seeded record: a sine of amplitude codes on bin, plus uniform noise of the given
# variance, 65536 periods
proc synthetic {amplitude bin variance {count 65536}} {
    expr {srand(11)}
    set spread [expr {sqrt(12.0 * $variance)}]
    set step [expr {2 * acos(-1) * $bin / $count}]
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        lappend record [expr {$amplitude * sin($step * $n + 0.4) + $spread * (rand() - 0.5)}]
    }
    return $record
}

test tone-power {a full-scale sine alone reads 0 dBFS over its bins} -body {
    # 2 V peak is 3.25 codes at VREF 2.5 V; noise comes only from rounding
    set powers [model::band_powers [synthetic 3.25 33 0.0] 2e6 [expr {33 * 2e6 / 65536}]]
    list [near [expr {10 * log10([dict get $powers signal] / [model::full_scale_power 2.5])}] 0.0 1e-6] \
        [expr {[dict get $powers noise] < 1e-20}]
} -result {1 1}

test noise-known {white noise of variance 1 code^2 gives its in-band share, in dBFS and uVrms} -body {
    # bins 3 to 655 of 32768 are in band (30.52 Hz a bin), less the tone's 7:
    # power 646/32768 code^2 against 3.25^2/2, and sqrt of it times VREF/(4G) at the input
    set figures [model::noise_figures [synthetic 1.0 33 1.0] 2e6 [expr {33 * 2e6 / 65536}] 2.5]
    set power [expr {646.0 / 32768}]
    list [near [dict get $figures noise_dbfs] [expr {10 * log10($power / (3.25 * 3.25 / 2))}] 0.3] \
        [near [dict get $figures noise_uvrms] [expr {1e6 * sqrt($power) * 2.5 / (4 * 65 / 64.0)}] 3000] \
        [near [dict get $figures signal_dbfs] [expr {20 * log10(1.0 / 3.25)}] 0.05]
} -result {1 1 1}

test noise-vref {the input-referred noise scales with VREF and the dBFS with its inverse} -body {
    set record [synthetic 1.0 33 1.0]
    set frequency [expr {33 * 2e6 / 65536}]
    set low [model::noise_figures $record 2e6 $frequency 2.5]
    set high [model::noise_figures $record 2e6 $frequency 5.0]
    list [format %.4f [expr {[dict get $high noise_uvrms] / [dict get $low noise_uvrms]}]] \
        [format %.3f [expr {[dict get $high noise_dbfs] - [dict get $low noise_dbfs]}]]
} -result {2.0000 6.021}

test largest-tone {the larger of two tones wins in both orders, at its level in dBFS} -body {
    set count 4096
    set rate 2e6
    set full [expr {sqrt(2.0 * [model::full_scale_power 2.5])}]
    set result {}
    foreach {first second} {0.01 0.001 0.001 0.01} {
        set record {}
        for {set n 0} {$n < $count} {incr n} {
            lappend record [expr {$full * ($first * sin(2 * acos(-1) * 20 * $n / $count) \
                + $second * sin(2 * acos(-1) * 30 * $n / $count))}]
        }
        set tone [model::largest_tone $record $rate 2.5]
        lappend result [format %.0f [dict get $tone frequency]] [format %.1f [dict get $tone tone_dbfs]]
    }
    set result
} -result {9766 -40.0 14648 -40.0}

test largest-tone-garbled {a record with a word in it fails} -body {
    model::largest_tone [lrepeat 64 0.5 x] 2e6 2.5
} -returnCodes error -match glob -result {model: *}

test dynamic-range {a -60 dBFS tone in known noise: A-weighted ratio plus 60 dB} -body {
    # the weights summed over the band's noise bins give the expected A-weighted noise
    set count 65536
    set bin 33
    set amplitude [expr {3.25e-3}]
    set variance 1e-4
    set record [synthetic $amplitude $bin $variance $count]
    set resolution [expr {2e6 / $count}]
    set weights 0.0
    for {set k 3} {$k <= 655} {incr k} {
        if {abs($k - $bin) > 3} {
            set weights [expr {$weights + pow(10, [model::a_weighting_db [expr {$k * $resolution}]] / 10)}]
        }
    }
    set expected [expr {10 * log10(($amplitude * $amplitude / 2) / ($variance * $weights / ($count / 2))) + 60}]
    near [model::dynamic_range_a $record 2e6 [expr {$bin * $resolution}]] $expected 0.3
} -result 1

test sndr-agrees {the band powers give loop::sndr's figure on the same record} -body {
    set record [synthetic 2.9 33 0.2]
    set frequency [expr {33 * 2e6 / 65536}]
    set powers [model::band_powers $record 2e6 $frequency]
    format %.6f [expr {10 * log10([dict get $powers signal] / [dict get $powers noise])
        - [dict get [loop::sndr $record 2e6 $frequency] sndr_db]}]
} -result 0.000000

test tone-bin {the tone nearest 1 kHz for 65536 and 32768 periods} -body {
    list [format %.4f [model::tone 65536]] [format %.4f [model::tone 32768]]
} -result {1007.0801 976.5625}

test spectrum-garbled {a record with a word in it, or of no power of two, fails} -body {
    list [catch {model::band_powers [lreplace [synthetic 1.0 8 0.1 1024] 5 5 abc] 2e6 15625.0}] \
        [catch {model::band_powers [lrepeat 1000 0.0] 2e6 ""}] \
        [catch {model::band_powers [lrepeat 1024 0.0] 2e6 ""} message] $message
} -result {1 1 1 {model: no noise in the band, as from a loop that plays one code throughout}}

# Windows and transfer

# a record over 8 to 16 us with a constant y and a straight x1
proc flat_record {y x1_from x1_to} {
    set start {}
    set x1 {}
    for {set n 0} {$n <= 24} {incr n} {
        lappend start [expr {4500.0 + 500.0 * $n}]
        lappend x1 [expr {$n < 7 ? $x1_from : $x1_from + ($x1_to - $x1_from) * min($n - 7, 16) / 16.0}]
    }
    dict create start_ns $start codes [lrepeat 24 2] x1 $x1 x2 [lrepeat 25 0.0] y [lrepeat 24 $y]
}

test transfer-known {G times 1 V with x1 flat reads 0; x1 rising 80 mV reads -0.25 % FS} -body {
    # Rin C1 dx1/Tw = 500 ns * 0.08 V / 8 us = 5 mV, which is 0.25 % of 2 V
    set y [expr {65 / 64.0}]
    list [format %.6f [dict get [model::transfer [flat_record $y 0.1 0.1] 1.0] transfer_pct]] \
        [format %.6f [dict get [model::transfer [flat_record $y 0.1 0.18] 1.0] transfer_pct]] \
        [format %.6f [dict get [model::transfer [flat_record $y 0.18 0.1] 1.0] transfer_pct]] \
        [format %.4f [dict get [model::transfer [flat_record [expr {-$y}] 0.1 0.1] 1.0] err_pct]]
} -result {0.000000 -0.250000 0.250000 -100.0000}

test transfer-as-dc-bench {the transfer is measure::dc_figures' on the same waveforms} -body {
    # outp - outn constant at 1.02 V, 1.004308 V at the input, less 500 ns * 50 mV / 8 us
    set times {}
    foreach t {0 4e-6 8e-6 12e-6 16e-6} {
        lappend times $t
    }
    set table [dict create time $times outp [lrepeat 5 1.02] outn [lrepeat 5 0.0] vref [lrepeat 5 2.5] \
        x1p {0.0 0.0 0.0 0.025 0.05} x1n [lrepeat 5 0.0]]
    set bench [measure::dc_figures $table 1.0 8e-6 16e-6 20e3 25e-12]
    set record [flat_record 1.02 0.0 0.05]
    set model [model::transfer $record 1.0]
    list [format %.9f [dict get $bench transfer_pct]] [format %.9f [expr {abs([dict get $model transfer_pct])}]] \
        [format %.9f [dict get $bench err_pct]] [format %.9f [expr {abs([dict get $model err_pct])}]]
} -result {0.059134615 0.059134615 0.215384615 0.215384615}

test transfer-no-window {a record without a period at 8 us fails} -body {
    set record [flat_record 1.0 0.0 0.0]
    dict set record start_ns [lmap t [dict get $record start_ns] {expr {$t + 1.0}}]
    model::transfer $record 1.0
} -returnCodes error -match glob -result {*no period of the record starts at 8000*}

test window-share-vref {the window share reads against the run's own VREF} -body {
    # 2 2 2 1 repeated sums to 28 a window, which reads 28 VREF/(64 G), 1.0769 V at 2.5 V
    set codes {}
    for {set n 0} {$n < 64} {incr n} {
        lappend codes [expr {$n % 4 == 3 ? 1 : 2}]
    }
    set at25 [expr {28 * 2.5 / 65.0}]
    set at24 [expr {28 * 2.4 / 65.0}]
    list [format %.4f [expr {abs([dict get [model::window_share $codes $at25 2.5] worst_pct])}]] \
        [format %.4f [expr {abs([dict get [model::window_share $codes $at24 2.4] worst_pct])}]] \
        [format %.4f [dict get [model::window_share $codes $at25 2.4] worst_pct]] \
        [dict get [model::window_share $codes $at25 2.4] share]
} -result {0.0000 0.0000 -2.1538 1.0}

test worse-share {the worse of the two window shares, in both orders} -body {
    list [model::worse 12.5 30.0] [model::worse 30.0 12.5] [catch {model::worse 1.0 abc}]
} -result {30.0 30.0 1}

# Parameters

test params-nominal {the nominal file holds every key of the contract} -body {
    list [llength [dict keys $nominal]] [dict get $nominal noise_nv] [lindex [model::plusargs $nominal] 0] \
        [lindex [model::plusargs $nominal] end]
} -result {23 70 +vref_v=2.5 +noise_nv=70}

test params-bad {a missing, extra, garbled or unordered parameter file fails} -body {
    set result {}
    foreach name {model_missing_key model_extra_key model_garbled model_thresholds no_such_file} \
            pattern {{*parameter 'noise_nv' is missing*} {*unknown parameter 'temperature_c'*}
                {*parameter ota1_a0_db '80dB' is no number*} {*thresholds must rise*th4_v is 0.125*}
                {*no parameter file*}} {
        lappend result [expr {[catch {model::read_params [file join $cases $name.txt]} message]
            && [string match $pattern $message]}]
    }
    set result
} -result {1 1 1 1 1}

test params-dict {plusargs refuse a dict with a key too few, and stimuli a bad shape} -body {
    list [catch {model::plusargs [dict remove $nominal hyst_v]}] \
        [catch {model::plusargs [dict replace $nominal rc1_factor 0]}] \
        [catch {model::stimulus_args {sine -1 1000}}] [catch {model::stimulus_args {square 1}}] \
        [catch {model::stimulus_args {dc one}}] [model::stimulus_args {dc 1.0}]
} -result {1 1 1 1 1 {+stimulus=dc +vin_v=1}}

# Records

test record-ok {a record gives its codes and the state after the last period} -body {
    set record [model::read_record [file join $cases model_record_ok.dat]]
    list [dict get $record codes] [llength [dict get $record x1]] [lindex [dict get $record start_ns] end] \
        [lindex [dict get $record y] 1]
} -result {{0 3 2 1} 5 6500.000 1.873566562e+00}

test record-bad {a missing, garbled, truncated record, or one with a code beyond 4, fails} -body {
    set result {}
    foreach name {no_such_record model_record_garbled model_record_truncated model_record_code} \
            pattern {{*no record at*} {*holds '-1.48101x215e-01', no number*} {*ends without its closing line*}
                {*played '5', not one of -4 to 4*}} {
        lappend result [expr {[catch {model::read_record [file join $cases $name.dat]} message]
            && [string match $pattern $message]}]
    }
    set result
} -result {1 1 1 1}

# The model itself

# the model's record replayed through the ideal loop's equations, half slot by half
# slot: x1 and x2 at each period start
proc ideal_states {record vin} {
    set model [loop::model]
    lassign [dict get $model f] f1 f2
    lassign [dict get $model g] g1 g2
    set a21 [dict get $model a21]
    set h [dict get $model half_slot]
    set x1 0.0
    set x2 0.0
    set states [list [list $x1 $x2]]
    foreach q [dict get $record codes] {
        foreach level [loop::pwm_levels $q] {
            set b1 [expr {$f1 * $level * 2.5 + $g1 * $vin}]
            set b2 [expr {$f2 * $level * 2.5 + $g2 * $vin}]
            set next [expr {$x2 + $h * $b2 + $a21 * ($h * $x1 + $h * $h / 2 * $b1)}]
            set x1 [expr {$x1 + $h * $b1}]
            set x2 $next
        }
        lappend states [list $x1 $x2]
    }
    return $states
}

test model-ideal {with ideal blocks the model plays the behavioural loop's codes and states} -body {
    set params [dict replace $nominal ota1_a0_db 250 ota2_a0_db 250 ota1_ugb_mhz 1e7 ota2_ugb_mhz 1e7 \
        ron_ohm 0 rise_ns 0 fall_ns 0 noise_nv 0]
    set record [model::run [file join $work ideal] $params {dc 0.7} 200 1 ideal]
    set codes [dict get [loop::run [loop::model] [loop::input dc 0.7] 199] codes]
    set worst 0.0
    foreach state [ideal_states $record 0.7] x1 [dict get $record x1] x2 [dict get $record x2] {
        set worst [expr {max($worst, abs([lindex $state 0] - $x1), abs([lindex $state 1] - $x2))}]
    }
    list [expr {[lrange [dict get $record codes] 1 end] eq $codes}] [expr {$worst < 1e-7}]
} -result {1 1}

# int1 over the first period, which plays code 0: C (1 + 1/a0) dy/dt = -vin/Rin - G y/a0
# and tau dx/dt = y - x, by RK4 in fine steps
proc first_period {vin a0_db ugb_mhz} {
    set gain [expr {pow(10, $a0_db / 20.0)}]
    set c [expr {25e-12 * (1 + 1 / $gain)}]
    set conductance [expr {1 / 20e3 + 1 / 20.3125e3}]
    set tau [expr {1 / (2 * acos(-1) * $ugb_mhz * 1e6)}]
    set steps 20000
    set h [expr {500e-9 / $steps}]
    set y 0.0
    set x 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set stages {}
        foreach fraction {0.0 0.5 0.5 1.0} {
            if {[llength $stages]} {
                lassign [lindex $stages end] dy dx
                set ys [expr {$y + $fraction * $h * $dy}]
                set xs [expr {$x + $fraction * $h * $dx}]
            } else {
                set ys $y
                set xs $x
            }
            lappend stages [list [expr {(-$vin / 20e3 - $conductance * $ys / $gain) / $c}] [expr {($ys - $xs) / $tau}]]
        }
        lassign $stages s1 s2 s3 s4
        set y [expr {$y + $h / 6 * ([lindex $s1 0] + 2 * [lindex $s2 0] + 2 * [lindex $s3 0] + [lindex $s4 0])}]
        set x [expr {$x + $h / 6 * ([lindex $s1 1] + 2 * [lindex $s2 1] + 2 * [lindex $s3 1] + [lindex $s4 1])}]
    }
    return $x
}

test model-gain-bandwidth {int1's finite gain and bandwidth follow their equations over the first period} -body {
    # at 60 dB the leak takes 2 mV off x1 and at 10 MHz the lag 32 mV, so a factor of 2
    # in either shows
    set params [dict replace $nominal ota1_a0_db 60 ota1_ugb_mhz 10 noise_nv 0]
    set record [model::run [file join $work gain] $params {dc 1.0} 2 1 gain]
    set x1 [lindex [dict get $record x1] 1]
    list [format %.4f $x1] [near $x1 [first_period 1.0 60 10] 1e-8] [dict get $record codes]
} -result {-0.9663 1 {0 3}}

test model-driver {a code-3 period reads 3/4 of the pins' swing, which Ron in series with the legs shrinks} -body {
    # each pin drives 40.625 kOhm and 167 kOhm in parallel, 32.676 kOhm, from VCM
    set load [expr {40.625e3 * 167e3 / (40.625e3 + 167e3)}]
    set result {}
    foreach ron {25 50} {
        set record [model::run [file join $work driver] [dict replace $nominal ron_ohm $ron noise_nv 0] \
            {dc 1.0} 2 1 driver_$ron]
        lappend result [near [lindex [dict get $record y] 1] [expr {0.75 * 2.5 * $load / ($load + $ron)}] 1e-9]
    }
    set result
} -result {1 1}

test model-clip {both integrators hold at their swing: x1 falls to -swing1, x2 rises to +swing2} -body {
    # unclipped, the first period at +1 V ends at x1 = -0.99 V and x2 = +0.80 V
    set params [dict replace $nominal swing1_v 0.5 swing2_v 0.3 noise_nv 0]
    set record [model::run [file join $work clip] $params {dc 1.0} 2 1 clip]
    list [format %.6f [lindex [dict get $record x1] 1]] [format %.6f [lindex [dict get $record x2] 1]]
} -result {-0.500000 0.300000}

test model-nominal-window {at +1 V and nominal parameters the codes average 26/16 over 16 periods} -body {
    # A window's codes less the charge term 4 Rfb1 C1 dx1/(VREF Ts) make 26 exactly
    # (the window identity), though one window in four reads a code more or fewer.
    set record [model::run [file join $work nominal] $nominal {dc 1.0} 160 1 nominal]
    set codes [dict get $record codes]
    set x1 [dict get $record x1]
    set first [model::period_at $record 8000.0]
    set result {}
    foreach start [list $first [expr {$first + 16}] [expr {$first + 32}]] {
        set sum [tcl::mathop::+ {*}[lrange $codes $start [expr {$start + 15}]]]
        set charge [expr {([lindex $x1 [expr {$start + 16}]] - [lindex $x1 $start]) * 4 * 20.3125e3 * 25e-12 / (2.5 * 500e-9)}]
        lappend result [near [expr {$sum - $charge}] 26.0 0.05]
    }
    set long [tcl::mathop::+ {*}[lrange $codes $first [expr {$first + 127}]]]
    lappend result [expr {abs($long - 8 * 26) <= 1}]
} -result {1 1 1 1}

test model-sign {-1 V mirrors +1 V: the codes average -26/16} -body {
    set record [model::run [file join $work sign] [dict replace $nominal noise_nv 0] {dc -1.0} 150 1 sign]
    set codes [lrange [dict get $record codes] 22 149]
    expr {abs([tcl::mathop::+ {*}$codes] + 8 * 26) <= 1}
} -result 1

test model-fresh-build {a folder without the model builds it, and a broken parameter stops the run} -body {
    set folder [file join $work fresh]
    file delete -force $folder
    list [catch {model::run $folder [dict replace $nominal swing1_v x] {dc 0.0} 4 1 fresh}] \
        [file exists [file join $folder krimo_model.vvp]] \
        [llength [dict get [model::run $folder $nominal {dc 0.0} 4 1 fresh] codes]] \
        [file exists [file join $folder krimo_model.vvp]]
} -result {1 0 4 1}

cleanupTests
