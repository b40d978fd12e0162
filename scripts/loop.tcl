# Behavioural Krimo loop: ideal integrators, flash quantizer and PWM feedback

namespace eval ::loop {
    # element values, differential: one Rfb stands for the two 2Rfb legs of a side
    variable vref 2.5
    variable period 500e-9
    variable gain [expr {65.0 / 64.0}]
    variable full_scale 2.0
    variable rin 20e3
    variable rfb1 20.3125e3
    variable c1 25e-12
    variable r12 123e3
    variable rfb2 83.5e3
    variable rin2 [expr {83.5e3 / (65.0 / 64.0)}]
    variable c2 10e-12
    variable unit 0.125
    variable thresholds {-7 -5 -3 -1 1 3 5 7}

    # rhigh of w 0.5 um and l 1923.9 um at tt, 27 C, from an .op of the kit's model
    variable rg 6.2301e6

    # comparators fire at the start of slot 7
    variable sample_half_slot 14
}

# Differential level of outp - outn, in units of VREF, in each of the 16 half slots
# while code q plays: outp is high over [4-q, 12+q) and outn over [4+q, 12-q).
proc ::loop::pwm_levels {q} {
    set levels {}
    for {set half 0} {$half < 16} {incr half} {
        set p [expr {$half >= 4 - $q && $half < 12 + $q}]
        set n [expr {$half >= 4 + $q && $half < 12 - $q}]
        lappend levels [expr {$p - $n}]
    }
    return $levels
}

# Count of thresholds below x2, less four
proc ::loop::quantize {x2 thresholds} {
    set count 0
    foreach threshold $thresholds {
        if {$x2 > $threshold} {
            incr count
        }
    }
    return [expr {$count - 4}]
}

proc ::loop::check_number {name value {low -Inf} {high Inf}} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "loop: $name '$value' is no number"
    }
    if {$value < $low || $value > $high} {
        error "loop: $name $value lies outside $low to $high"
    }
}

# The loop's equations for one set of options, with the exact half-slot step.
#
#   C1 dx1/dt = vout/Rfb1 - (1 + gain_error) vin/Rin + x2/Rg
#   C2 dx2/dt = vin/Rin2  - vout/Rfb2 - x1/R12
#
# so dx/dt = A x + f vout + g vin. Every R*C is multiplied by scale. The factors
# a1 and a2 move one coefficient alone: a1 divides R12, a2 divides Rfb2 and Rin2.
# Settings given as key-value pairs over their defaults; what names them in errors
proc ::loop::settings {defaults arguments what} {
    if {[llength $arguments] % 2} {
        error "loop: $what settings come in pairs, not '$arguments'"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "loop: unknown $what setting '$key'"
        }
        dict set defaults $key $value
    }
    return $defaults
}

proc ::loop::model {args} {
    variable vref
    variable period
    variable rin
    variable rfb1
    variable c1
    variable r12
    variable rfb2
    variable rin2
    variable c2
    variable rg
    variable unit
    variable thresholds

    set nominal {}
    foreach threshold $thresholds {
        lappend nominal [expr {$threshold * $unit}]
    }
    set options [loop::settings [dict create scale 1.0 resonator 0 gain_error 0.0 a1 1.0 a2 1.0 \
        thresholds $nominal] $args model]
    loop::check_number scale [dict get $options scale] 0.1 10
    loop::check_number gain_error [dict get $options gain_error] -0.5 0.5
    loop::check_number a1 [dict get $options a1] 0.1 10
    loop::check_number a2 [dict get $options a2] 0.1 10
    if {![string is boolean -strict [dict get $options resonator]]} {
        error "loop: resonator '[dict get $options resonator]' is no boolean"
    }
    set levels [dict get $options thresholds]
    if {[llength $levels] != 8} {
        error "loop: eight thresholds are needed, not '$levels'"
    }
    set previous -Inf
    foreach level $levels {
        loop::check_number threshold $level -2 2
        if {$level <= $previous} {
            error "loop: thresholds '$levels' do not rise"
        }
        set previous $level
    }

    set k [dict get $options scale]
    set a1 [dict get $options a1]
    set a2 [dict get $options a2]
    set a12 [expr {[dict get $options resonator] ? 1.0 / ($k * $rg * $c1) : 0.0}]
    set a21 [expr {-$a1 / ($k * $r12 * $c2)}]
    set f1 [expr {1.0 / ($k * $rfb1 * $c1)}]
    set f2 [expr {-$a2 / ($k * $rfb2 * $c2)}]
    set g1 [expr {-(1.0 + [dict get $options gain_error]) / ($k * $rin * $c1)}]
    set g2 [expr {$a2 / ($k * $rin2 * $c2)}]

    # A squared is -w^2 I, so exp(A h) = cos(w h) I + sin(w h)/w A
    set h [expr {$period / 16.0}]
    set w2 [expr {-$a12 * $a21}]
    if {$w2 > 0} {
        set w [expr {sqrt($w2)}]
        set c [expr {cos($w * $h)}]
        set s [expr {sin($w * $h) / $w}]
        set r [expr {(1.0 - cos($w * $h)) / $w2}]
    } else {
        set c 1.0
        set s $h
        set r [expr {$h * $h / 2.0}]
    }

    # x(t+h) = phi x(t) + gamma b for a constant drive b
    set phi [list $c [expr {$s * $a12}] [expr {$s * $a21}] $c]
    set gamma [list $s [expr {$r * $a12}] [expr {$r * $a21}] $s]

    return [dict merge $options [dict create \
        a12 $a12 a21 $a21 f [list $f1 $f2] g [list $g1 $g2] \
        half_slot $h phi $phi gamma $gamma vref $vref]]
}

# Input: a DC part and a sine, vin(t) = dc + amplitude sin(2 pi frequency t + phase)
proc ::loop::input {args} {
    set input [loop::settings [dict create dc 0.0 amplitude 0.0 frequency 0.0 phase 0.0] $args input]
    dict for {key value} $input {
        loop::check_number $key $value
    }
    if {[dict get $input amplitude] != 0 && [dict get $input frequency] <= 0} {
        error "loop: a sine needs a positive frequency"
    }
    return $input
}

# Forced response of the sine, x_p(t) = amplitude Im(z exp(j theta)) with
# z = (j W I - A)^-1 g, as {Re z1 Im z1 Re z2 Im z2}. x2's part grows as 1/W^2 and
# reaches 1e8 V at 20 Hz, where rounding adds about 1e-8 V a step.
proc ::loop::sine_response {model input} {
    set omega [expr {2.0 * acos(-1) * [dict get $input frequency]}]
    set a12 [dict get $model a12]
    set a21 [dict get $model a21]
    lassign [dict get $model g] g1 g2
    set determinant [expr {-$a12 * $a21 - $omega * $omega}]
    if {$omega == 0 || abs($determinant) < 1e-9 * $omega * $omega} {
        error "loop: no forced response at [dict get $input frequency] Hz"
    }
    return [list \
        [expr {$a12 * $g2 / $determinant}] [expr {$omega * $g1 / $determinant}] \
        [expr {$a21 * $g1 / $determinant}] [expr {$omega * $g2 / $determinant}]]
}

# Loop from the end of the hold: codes, x1 and x2 at each sample
# As the logic does, the first period plays code 0. A list of played codes opens the
# loop (period n + 1 plays entry n), which replays a record taken elsewhere.
proc ::loop::run {model input periods args} {
    variable sample_half_slot
    if {![string is integer -strict $periods] || $periods < 1} {
        error "loop: periods '$periods' is no positive count"
    }
    set settings [loop::settings [dict create start {0.0 0.0} played {}] $args run]
    set start [dict get $settings start]
    if {[llength $start] != 2} {
        error "loop: the start state needs x1 and x2, not '$start'"
    }
    foreach value $start {
        loop::check_number "start state" $value -10 10
    }
    set played [dict get $settings played]
    set open [expr {[llength $played] > 0}]
    if {$open} {
        if {[llength $played] < $periods - 1} {
            error "loop: [llength $played] played codes for $periods periods"
        }
        foreach q $played {
            if {![string is integer -strict $q] || $q < -4 || $q > 4} {
                error "loop: played code '$q' is not one of -4 to 4"
            }
        }
    }
    foreach key {phi gamma f g half_slot vref thresholds} {
        if {![dict exists $model $key]} {
            error "loop: the model has no '$key'"
        }
    }
    foreach key {dc amplitude frequency phase} {
        if {![dict exists $input $key]} {
            error "loop: the input has no '$key'"
        }
    }

    lassign [dict get $model phi] phi11 phi12 phi21 phi22
    lassign [dict get $model gamma] gamma11 gamma12 gamma21 gamma22
    lassign [dict get $model f] f1 f2
    lassign [dict get $model g] g1 g2
    set h [dict get $model half_slot]
    set vref [dict get $model vref]
    set thresholds [dict get $model thresholds]
    set dc [dict get $input dc]
    set amplitude [dict get $input amplitude]

    # constant drive over a half slot for the three output levels
    foreach level {-1 0 1} {
        set b1 [expr {$f1 * $level * $vref + $g1 * $dc}]
        set b2 [expr {$f2 * $level * $vref + $g2 * $dc}]
        set kick1($level) [expr {$gamma11 * $b1 + $gamma12 * $b2}]
        set kick2($level) [expr {$gamma21 * $b1 + $gamma22 * $b2}]
    }
    for {set q -4} {$q <= 4} {incr q} {
        set levels($q) [loop::pwm_levels $q]
    }

    # sine part, x = phi (x - x_p(t)) + x_p(t + h)
    set sine [expr {$amplitude != 0}]
    set p1 0.0
    set p2 0.0
    if {$sine} {
        lassign [loop::sine_response $model $input] re1 im1 re2 im2
        set omega [expr {2.0 * acos(-1) * [dict get $input frequency]}]
        set phase [dict get $input phase]
        set p1 [expr {$amplitude * ($re1 * sin($phase) + $im1 * cos($phase))}]
        set p2 [expr {$amplitude * ($re2 * sin($phase) + $im2 * cos($phase))}]
    }

    lassign $start x1 x2
    set code 0
    set codes {}
    set x1_samples {}
    set x2_samples {}
    set step 0
    for {set n 0} {$n < $periods} {incr n} {
        set half 0
        foreach level $levels($code) {
            if {$half == $sample_half_slot} {
                set next [loop::quantize $x2 $thresholds]
                lappend codes $next
                lappend x1_samples $x1
                lappend x2_samples $x2
            }
            incr step
            if {$sine} {
                set theta [expr {$omega * $step * $h + $phase}]
                set next1 [expr {$amplitude * ($re1 * sin($theta) + $im1 * cos($theta))}]
                set next2 [expr {$amplitude * ($re2 * sin($theta) + $im2 * cos($theta))}]
                set y1 [expr {$x1 - $p1}]
                set y2 [expr {$x2 - $p2}]
                set x1 [expr {$phi11 * $y1 + $phi12 * $y2 + $next1 + $kick1($level)}]
                set x2 [expr {$phi21 * $y1 + $phi22 * $y2 + $next2 + $kick2($level)}]
                set p1 $next1
                set p2 $next2
            } else {
                set y1 $x1
                set x1 [expr {$phi11 * $x1 + $phi12 * $x2 + $kick1($level)}]
                set x2 [expr {$phi21 * $y1 + $phi22 * $x2 + $kick2($level)}]
            }
            incr half
        }
        set code [expr {$open ? [lindex $played $n] : $next}]
    }
    return [dict create codes $codes x1 $x1_samples x2 $x2_samples]
}
