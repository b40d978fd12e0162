# Tests of the behavioural loop and its spectrum and window figures

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop_measure.tcl]
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# Blocks

test levels-average {every code averages to q/4 of VREF, centred in the period} -body {
    set result {}
    for {set q -4} {$q <= 4} {incr q} {
        set levels [loop::pwm_levels $q]
        lappend result [expr {[tcl::mathop::+ {*}$levels] == 4 * $q && $levels eq [lreverse $levels]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test levels-edges {code 1 is +VREF over half slots 3, 4, 11 and 12 only} -body {
    list [loop::pwm_levels 1] [loop::pwm_levels -3]
} -result {{0 0 0 1 1 0 0 0 0 0 0 1 1 0 0 0} {0 -1 -1 -1 -1 -1 -1 0 0 -1 -1 -1 -1 -1 -1 0}}

test quantize-thresholds {codes change at odd multiples of 125 mV} -body {
    set thresholds [dict get [loop::model] thresholds]
    lmap x2 {0.0 0.124 0.126 -0.126 0.9 -0.9 0.6} {loop::quantize $x2 $thresholds}
} -result {0 0 1 -1 4 -4 2}

# Integration

test first-sample {the first sample follows the integrators' closed form, and scales with RC} -body {
    # code 0 plays in the first period, so x1 = -vin t/(Rin C1) and
    # x2 = vin t/(Rin2 C2) + vin t^2/(2 Rin C1 R12 C2) at t = 437.5 ns
    set t 437.5e-9
    set rin2 [expr {83.5e3 * 64 / 65.0}]
    set result {}
    foreach vin {1.0 -0.5} scale {1.0 0.8} {
        set run [loop::run [loop::model scale $scale] [loop::input dc $vin] 1]
        set x1 [expr {-$vin * $t / ($scale * 20e3 * 25e-12)}]
        set x2 [expr {$vin * $t / ($scale * $rin2 * 10e-12) + $vin * $t * $t / (2 * $scale * $scale * 20e3 * 25e-12 * 123e3 * 10e-12)}]
        lappend result [near [lindex [dict get $run x1] 0] $x1 1e-9] [near [lindex [dict get $run x2] 0] $x2 1e-9]
    }
    set result
} -result {1 1 1 1}

test first-sample-values {at +1 V the first sample is x1 = -0.875 V, x2 = 0.6878 V, code 3} -body {
    set run [loop::run [loop::model] [loop::input dc 1.0] 1]
    list [format %.4f [lindex [dict get $run x1] 0]] [format %.4f [lindex [dict get $run x2] 0]] [dict get $run codes]
} -result {-0.8750 0.6878 3}

test resonator-frequency {with Rg and no drive the state turns at 11.5 kHz, x2 lagging x1} -body {
    set model [loop::model resonator 1]
    lassign [dict get $model phi] p11 p12 p21 p22
    set h [dict get $model half_slot]
    set x1 1.0
    set x2 0.0
    set steps 4000
    set x2_first ""
    for {set n 0} {$n < $steps} {incr n} {
        set y1 $x1
        set x1 [expr {$p11 * $x1 + $p12 * $x2}]
        set x2 [expr {$p21 * $y1 + $p22 * $x2}]
        if {$x2_first eq ""} {
            set x2_first $x2
        }
    }
    set frequency [expr {1.0 / (2 * acos(-1) * sqrt(6.2301e6 * 25e-12 * 123e3 * 10e-12))}]
    list [near $frequency 11.5e3 0.05e3] \
        [near $x1 [expr {cos(2 * acos(-1) * $frequency * $steps * $h)}] 1e-9] \
        [expr {$x2_first < 0}]
} -result {1 1 1}

test plain-integrators {without Rg the step is exactly x1 constant and x2 - h x1/(R12 C2)} -body {
    set model [loop::model scale 1.1]
    lassign [dict get $model phi] p11 p12 p21 p22
    list $p11 $p12 [near $p21 [expr {-31.25e-9 / (1.1 * 123e3 * 10e-12)}] 1e-15] $p22
} -result {1.0 0.0 1 1.0}

# The loop's equations, integrated by RK4 in fine steps with the played codes given
proc reference {resonator signal codes} {
    set c1 25e-12
    set c2 10e-12
    set rg [expr {$resonator ? 6.2301e6 : Inf}]
    set steps 64
    set h [expr {500e-9 / 16 / $steps}]
    set x1 0.0
    set x2 0.0
    set t 0.0
    set samples {}
    foreach code [concat 0 $codes] {
        foreach level [loop::pwm_levels $code] half {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            if {$half == 14} {
                lappend samples $x2
            }
            set vout [expr {2.5 * $level}]
            for {set k 0} {$k < $steps} {incr k} {
                set stages {}
                set y1 $x1
                set y2 $x2
                foreach fraction {0.0 0.5 0.5 1.0} {
                    if {[llength $stages]} {
                        lassign [lindex $stages end] d1 d2
                        set y1 [expr {$x1 + $fraction * $h * $d1}]
                        set y2 [expr {$x2 + $fraction * $h * $d2}]
                    }
                    set u [{*}$signal [expr {$t + $fraction * $h}]]
                    lappend stages [list \
                        [expr {($vout / 20.3125e3 - $u / 20e3 + $y2 / $rg) / $c1}] \
                        [expr {($u * 65 / 64.0 / 83.5e3 - $vout / 83.5e3 - $y1 / 123e3) / $c2}]]
                }
                lassign $stages s1 s2 s3 s4
                set x1 [expr {$x1 + $h / 6 * ([lindex $s1 0] + 2 * [lindex $s2 0] + 2 * [lindex $s3 0] + [lindex $s4 0])}]
                set x2 [expr {$x2 + $h / 6 * ([lindex $s1 1] + 2 * [lindex $s2 1] + 2 * [lindex $s3 1] + [lindex $s4 1])}]
                set t [expr {$t + $h}]
            }
        }
    }
    return $samples
}

proc tone {t} {
    expr {1.5 * sin(2 * acos(-1) * 1e3 * $t + 0.3)}
}

test sine-exact {a 1 kHz sine with Rg and without follows a fine RK4 of the same equations} -body {
    set codes {3 -1 4 2 -4 0 1}
    set result {}
    foreach resonator {0 1} {
        set run [loop::run [loop::model resonator $resonator] \
            [loop::input amplitude 1.5 frequency 1e3 phase 0.3] 8 played $codes]
        set largest 0.0
        foreach a [dict get $run x2] b [reference $resonator tone $codes] {
            set largest [expr {max($largest, abs($a - $b))}]
        }
        lappend result [expr {$largest < 1e-6}]
    }
    set result
} -result {1 1}

test replay {replaying the loop's own codes gives back its states} -body {
    set model [loop::model resonator 1]
    set closed [loop::run $model [loop::input dc 0.7] 50]
    set open [loop::run $model [loop::input dc 0.7] 50 played [dict get $closed codes]]
    expr {[dict get $open x2] eq [dict get $closed x2]}
} -result 1

# Whole loop at DC

test dc-mean {the mean code is 26/16 at +1 V and -26/16 at -1 V} -body {
    set result {}
    foreach vin {1.0 -1.0} {
        set run [loop::run [loop::model] [loop::input dc $vin] 1632]
        lappend result [format %.3f [mean [lrange [dict get $run codes] 32 end]]]
    }
    set result
} -result {1.625 -1.625}

test dc-exact-windows {the ideal loop at +1 V settles into windows that are all exact} -body {
    set run [loop::run [loop::model] [loop::input dc 1.0] 544]
    dict get [loop::window_share [lrange [dict get $run codes] 32 end] 1.0] bad
} -result 0

# Spectrum

proc tones {count components} {
    # components: {bin amplitude} pairs on a record of count samples, plus an offset
    set record {}
    set step [expr {2 * acos(-1) / $count}]
    for {set n 0} {$n < $count} {incr n} {
        set value 0.5
        foreach {bin amplitude} $components {
            set value [expr {$value + $amplitude * sin($step * $bin * $n + 0.3 * $bin)}]
        }
        lappend record $value
    }
    return $record
}

test sndr-tones {tones in band and a third harmonic count, DC and tones out of band do not} -body {
    # 16384 samples at 2 MHz: 122 Hz a bin, the tone on bin 8 (977 Hz), 20 kHz on bin 163.
    # Noise and distortion: eight tones of 1 mV and the third harmonic of 2 mV, 6e-6 V^2;
    # the signal 2.9 V peak is 4.205 V^2, so SNDR = 58.456 dB.
    set components {8 2.9 24 2e-3 1000 1.0}
    foreach bin {30 45 61 77 95 111 130 150} {
        lappend components $bin 1e-3
    }
    set rate 2e6
    set frequency [expr {8 * $rate / 16384}]
    set figures [loop::sndr [tones 16384 $components] $rate $frequency]
    list [dict get $figures bin] [format %.2f [dict get $figures sndr_db]]
} -result {8 58.46}

test sndr-white {a sine plus seeded uniform noise of one code step gives the known SNDR} -body {
    # variance 1/12 spread evenly to 1 MHz: 20 Hz to 20 kHz holds 1/12 * 0.01998,
    # so SNDR = 10 log10((2.9^2/2) / (0.0016650)) = 34.02 dB
    expr {srand(7)}
    set count 65536
    set rate 2e6
    set bin 33
    set record {}
    set step [expr {2 * acos(-1) * $bin / $count}]
    for {set n 0} {$n < $count} {incr n} {
        lappend record [expr {2.9 * sin($step * $n) + rand() - 0.5}]
    }
    near [dict get [loop::sndr $record $rate [expr {$bin * $rate / $count}]] sndr_db] 34.02 0.5
} -result 1

test sndr-incoherent {a tone off its bin fails} -body {
    loop::sndr [tones 1024 {4 1.0 20 1e-3}] 2e6 8000
} -returnCodes error -match glob -result {*does not fall on a bin*}

test sndr-length {a record that is not a power of two fails} -body {
    loop::sndr [lrepeat 1000 0.0] 2e6 1000
} -returnCodes error -match glob -result {*not a power of two*}

test sndr-garbled {a record with a word in it fails} -body {
    loop::sndr [lreplace [tones 1024 {4 1.0 20 1e-3}] 10 10 abc] 2e6 7812.5 20 900e3
} -returnCodes error -match glob -result {*'abc' is no number*}

# Windows

test window-periodic {a 16-code pattern summing to 26 reads exactly +1 V in every window} -body {
    set codes [loop::read_codes [file join $cases loop_codes_periodic.dat]]
    set figures [loop::window_share $codes 1.0]
    list [dict get $figures bad] [dict get $figures positions] [format %.6f [dict get $figures worst_pct]]
} -result {0 49 0.000000}

test window-slip {one code too many turns exactly the 16 windows that hold it} -body {
    set codes [loop::read_codes [file join $cases loop_codes_slip.dat]]
    set figures [loop::window_share $codes 1.0]
    list [dict get $figures bad] [format %.4f [dict get $figures share]] [format %.4f [dict get $figures worst_pct]]
} -result {16 0.3265 1.9231}

test window-sign {the record read against -1 V, or negated against +1 V, is wholly off} -body {
    set codes [loop::read_codes [file join $cases loop_codes_periodic.dat]]
    set negated [lmap q $codes {expr {-$q}}]
    list [dict get [loop::window_share $codes -1.0] share] \
        [format %.3f [dict get [loop::window_share $negated 1.0] worst_pct]] \
        [dict get [loop::window_share $negated -1.0] bad]
} -result {1.0 -100.000 0}

test window-worst-both-orders {the larger slip is the worst whichever comes first} -body {
    set codes [loop::read_codes [file join $cases loop_codes_periodic.dat]]
    set early [lreplace $codes 10 10 [expr {[lindex $codes 10] + 1}]]
    set late [lreplace $early 50 50 [expr {[lindex $codes 50] - 2}]]
    set early_large [lreplace $codes 10 10 [expr {[lindex $codes 10] - 2}]]
    set late_small [lreplace $early_large 50 50 [expr {[lindex $codes 50] + 1}]]
    list [format %.4f [dict get [loop::window_share $late 1.0] worst_pct]] \
        [format %.4f [dict get [loop::window_share $late_small 1.0] worst_pct]]
} -result {-3.8462 -3.8462}

test window-limit {the 1 % limit sits between no slip and one code} -body {
    set codes [loop::read_codes [file join $cases loop_codes_slip.dat]]
    list [dict get [loop::window_share $codes 1.0 1.9] bad] [dict get [loop::window_share $codes 1.0 2.0] bad]
} -result {16 0}

# Inputs that must fail

test codes-missing {a missing code record fails} -body {
    loop::read_codes [file join $cases no_such_codes.dat]
} -returnCodes error -match glob -result {*no code record*}

test codes-garbled {a damaged code record fails and names the entry} -body {
    loop::read_codes [file join $cases loop_codes_garbled.dat]
} -returnCodes error -match glob -result {*entry 24*'x1'*}

test codes-range {a code beyond 4 fails} -body {
    loop::window_share [concat [lrepeat 20 1] 5] 0.5
} -returnCodes error -match glob -result {*'5', is not one of -4 to 4*}

test codes-short {fewer codes than one window fail} -body {
    loop::window_share [lrepeat 15 1] 0.5
} -returnCodes error -match glob -result {*hold no window*}

test model-garbled {a garbled or unknown option fails} -body {
    list [catch {loop::model scale abc}] [catch {loop::model scale 0}] [catch {loop::model rc 1.0}] \
        [catch {loop::model resonator maybe}] [catch {loop::model thresholds {0.1 0.2}}] \
        [catch {loop::input dc 1.0 amplitude 0.5}] [catch {loop::input dc one}]
} -result {1 1 1 1 1 1 1}

test run-garbled {a bad period count or played code fails} -body {
    set model [loop::model]
    set input [loop::input dc 1.0]
    list [catch {loop::run $model $input 0}] [catch {loop::run $model $input ten}] \
        [catch {loop::run $model $input 3 played {1 7}}] [catch {loop::run $model $input 3 played {1}}] \
        [catch {loop::run {scale 1.0} $input 3}]
} -result {1 1 1 1 1}

cleanupTests
