# Tests of the window, transfer and wake-up measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# Synthetic PWM record
#   codes: one code a period, -4..4 (a code of "hold" keeps both outputs low);
#   pulses are centred with 1 ns linear edges, so each period averages exactly
#   (4 +- q)/8 of VREF
proc pwm_record {codes {start 0.0} {vref 2.5}} {
    set slot 62.5e-9
    set edge 1e-9
    set times [list 0.0]
    set outp [list 0.0]
    set outn [list 0.0]
    set begin $start
    if {$start > 0} {
        lappend times $start
        lappend outp 0.0
        lappend outn 0.0
    }
    foreach code $codes {
        if {$code eq "hold"} {
            set widths {0 0}
        } else {
            set widths [list [expr {4 + $code}] [expr {4 - $code}]]
        }
        set points {}
        foreach width $widths which {p n} {
            if {$width == 0} {
                continue
            }
            set rise [expr {$begin + (8 - $width) / 2.0 * $slot}]
            set fall [expr {$begin + (8 + $width) / 2.0 * $slot}]
            lappend points [list $rise $which up] [list $fall $which down]
        }
        set level(p) 0.0
        set level(n) 0.0
        foreach point [lsort -real -index 0 $points] {
            lassign $point time which direction
            set other [expr {$which eq "p" ? "n" : "p"}]
            lappend times $time [expr {$time + $edge}]
            set before $level($which)
            set level($which) [expr {$direction eq "up" ? $vref : 0.0}]
            if {$which eq "p"} {
                lappend outp $before $level(p)
                lappend outn $level(n) $level(n)
            } else {
                lappend outn $before $level(n)
                lappend outp $level(p) $level(p)
            }
        }
        set begin [expr {$begin + 8 * $slot}]
    }
    lappend times $begin
    lappend outp 0.0
    lappend outn 0.0
    return [dict create time $times outp $outp outn $outn vref [lrepeat [llength $times] $vref]]
}

# A column following a straight line from a to b over the record
proc ramp {times a b} {
    set first [lindex $times 0]
    set span [expr {[lindex $times end] - $first}]
    set result {}
    foreach time $times {
        lappend result [expr {$a + ($b - $a) * ($time - $first) / $span}]
    }
    return $result
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Reading tables

test read-ok {a good table reads by column name} -body {
    set table [measure::read_table [file join $cases table_ok.dat] {a b}]
    list [dict get $table time] [dict get $table b]
} -result {{0.000000e+00 1.000000e-06 2.000000e-06 4.000000e-06} {1.000000e+00 1.000000e+00 3.000000e+00 3.000000e+00}}

test read-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.dat] {a b}
} -returnCodes error -match glob -result {*no table*}

test read-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases table_garbled.dat] {a b}
} -returnCodes error -match glob -result {*line 3 holds '2.0000x0e+00'*}

test read-nan {a nan fails} -body {
    measure::read_table [file join $cases table_nan.dat] {a b}
} -returnCodes error -match glob -result {*no number*}

test read-short-row {a short row fails} -body {
    measure::read_table [file join $cases table_short_row.dat] {a b}
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test read-backwards {time going back fails} -body {
    measure::read_table [file join $cases table_backwards.dat] {a b}
} -returnCodes error -match glob -result {*back in time*}

test read-wrong-names {columns in another order fail} -body {
    measure::read_table [file join $cases table_ok.dat] {b a}
} -returnCodes error -match glob -result {*where 'b' was expected*}

test read-wrong-count {a missing column fails} -body {
    measure::read_table [file join $cases table_ok.dat] {a b c}
} -returnCodes error -match glob -result {*expected 4*}

# Averages and integrals

test average-known {a piecewise-linear column averages exactly} -body {
    set table [measure::read_table [file join $cases table_ok.dat] {a b}]
    set times [dict get $table time]
    # a: triangle-ish 0 -> 2 (1 us), flat 2 (1 us), 2 -> 0 (2 us): area 1 + 2 + 2 = 5 V.us
    list [measure::average $times [dict get $table a] 0 4e-6] \
        [measure::average $times [dict get $table a] 0.5e-6 1.5e-6]
} -result {1.25 1.75}

test average-outside {a window outside the record fails} -body {
    set table [measure::read_table [file join $cases table_ok.dat] {a b}]
    measure::average [dict get $table time] [dict get $table a] 1e-6 5e-6
} -returnCodes error -match glob -result {*outside the record*}

test average-empty {an empty window fails} -body {
    set table [measure::read_table [file join $cases table_ok.dat] {a b}]
    measure::average [dict get $table time] [dict get $table a] 2e-6 2e-6
} -returnCodes error -match glob -result {*empty window*}

test pwm-duty {a centred PWM code averages to q/4 of VREF} -body {
    set record [pwm_record {1 1 1 1}]
    set y [measure::difference [dict get $record outp] [dict get $record outn]]
    near [measure::average [dict get $record time] $y 0 2e-6] 0.625 1e-9
} -result 1

test largest-both-orders {the largest magnitude is found in either order} -body {
    set times {0 1 2 3}
    list [measure::largest_magnitude $times {0.1 -0.7 0.3 0.0} 0 3] \
        [measure::largest_magnitude $times {0.0 0.3 -0.7 0.1} 0 3]
} -result {0.7 0.7}

# DC figures

proc dc_case {codes x1_from x1_to vin} {
    set record [pwm_record $codes]
    set times [dict get $record time]
    dict set record x1p [ramp $times [expr {$x1_from / 2}] [expr {$x1_to / 2}]]
    dict set record x1n [ramp $times [expr {-$x1_from / 2}] [expr {-$x1_to / 2}]]
    measure::dc_figures $record $vin 0 [lindex $times end] 20e3 25e-12
}

test dc-exact {code 2 of every period reads vin = 0.5 V * 64/65 * 2 exactly} -body {
    # y = 2/4 * 2.5 V = 1.25 V, so u = 1.25 * 64/65 V
    set figures [dc_case [lrepeat 16 2] 0 0 [expr {1.25 * 64 / 65.0}]]
    list [near [dict get $figures err_pct] 0 1e-9] [near [dict get $figures transfer_pct] 0 1e-9]
} -result {1 1}

test dc-error {one code too many in 16 periods reads 1.92 % of full scale} -body {
    # 17 codes in 16 periods at 1 V: y = 17/64 * 2.5 V
    set codes [concat [lrepeat 15 1] 2]
    set vin [expr {16 / 64.0 * 2.5 * 64 / 65.0}]
    set figures [dc_case $codes 0 0 $vin]
    near [dict get $figures err_pct] [expr {100 * 2.5 / 64 * 64 / 65.0 / 2}] 1e-9
} -result 1

test dc-charge-sign {a rising x1 means the input was below the window average} -body {
    # C1 dx1/dt = -(u/Rin - y/Rfb): x1 rising by 0.1 V over 8 us with y/G = vin + 6.25 mV
    set codes [lrepeat 16 2]
    set estimate [expr {1.25 * 64 / 65.0}]
    set rising [dc_case $codes 0 0.1 [expr {$estimate - 6.25e-3}]]
    set falling [dc_case $codes 0 -0.1 [expr {$estimate - 6.25e-3}]]
    list [near [dict get $rising transfer_pct] 0 1e-6] \
        [near [dict get $falling offset_mv] 12.5 1e-6] \
        [near [dict get $rising err_pct] 0.3125 1e-6]
} -result {1 1 1}

test dc-no-vref {a window with no VREF fails} -body {
    set record [pwm_record [lrepeat 4 0] 0.0 0.0]
    set times [dict get $record time]
    dict set record x1p [ramp $times 0 0]
    dict set record x1n [ramp $times 0 0]
    measure::dc_figures $record 0 0 [lindex $times end] 20e3 25e-12
} -returnCodes error -match glob -result {*holds no run*}

# Wake-up

proc wake_case {codes} {
    # enable at 0.2 us, hold of ten periods, then the codes
    set record [pwm_record [concat [lrepeat 10 hold] $codes] 0.2e-6]
    measure::wake_figures $record 0.2e-6 0.2e-6
}

test wake-quiet {a quiet start wakes at the end of the first switching window} -body {
    set figures [wake_case [lrepeat 40 0]]
    list [near [dict get $figures wake_us] 13.0 1e-9] [dict get $figures pop_pct]
} -result {1 0.0}

test wake-disturbed {four periods of code 1 delay the wake and set the pop} -body {
    set figures [wake_case [concat [lrepeat 4 1] [lrepeat 40 0]]]
    # window must start after the fourth run period: (10 + 4 + 16) periods of 0.5 us
    list [near [dict get $figures wake_us] 15.0 1e-9] \
        [near [dict get $figures pop_pct] [expr {100.0 * 4 * 0.625 / 16 * 64 / 65 / 2}] 1e-9]
} -result {1 1}

test wake-pop-both-orders {the larger disturbance sets the pop in either order} -body {
    set big [concat [lrepeat 4 -1] [lrepeat 20 0]]
    set small [concat [lrepeat 2 1] [lrepeat 20 0]]
    set one [wake_case [concat $big $small]]
    set two [wake_case [concat $small $big]]
    set expected [expr {100.0 * 4 * 0.625 / 16 * 64 / 65 / 2}]
    list [near [dict get $one pop_pct] $expected 1e-9] [near [dict get $two pop_pct] $expected 1e-9]
} -result {1 1}

test wake-never {a record that ends off by a code never wakes} -body {
    set figures [wake_case [concat [lrepeat 20 0] [lrepeat 20 1]]]
    dict get $figures wake_us
} -result 1000.0

test wake-idle {outputs that stop switching do not count as settled} -body {
    set figures [wake_case [concat [lrepeat 20 0] [lrepeat 20 hold]]]
    dict get $figures wake_us
} -result 1000.0

test wake-short {a record shorter than one window fails} -body {
    wake_case [lrepeat 3 0]
} -returnCodes error -match glob -result {*fewer than one window*}

test grid-origin {the grid comes from the first pulse's centre} -body {
    set record [pwm_record [concat [lrepeat 3 hold] [lrepeat 3 1]] 0.1e-6]
    set origin [measure::grid_origin [dict get $record time] [dict get $record outp] [dict get $record vref] 0.0]
    # midpoint crossings lie half of the 1 ns edge late
    near $origin 1.6005e-6 1e-12
} -result 1

test grid-origin-none {no pulse fails} -body {
    measure::grid_origin {0 1e-6 2e-6} {0 0 0} {2.5 2.5 2.5} 0
} -returnCodes error -match glob -result {*no whole pulse*}

# Loop start and trim code

test release-known {a reset falling at 4.5 us reads 4.5} -body {
    set times {0 1e-6 4.4e-6 4.6e-6 8e-6}
    set rst {0 3.3 3.3 0 0}
    near [measure::release_us $times $rst [lrepeat 5 3.3]] 4.5 1e-9
} -result 1

test release-last-fall {an early glitch low is not the start, the last fall is} -body {
    set times {0 1e-6 2e-6 3e-6 5e-6 5.2e-6 9e-6}
    set rst {0 3.0 0 3.0 3.0 0 0}
    near [measure::release_us $times $rst [lrepeat 7 3.0]] 5.1 1e-9
} -result 1

test release-never {a reset still high at the end reads 1000} -body {
    measure::release_us {0 1e-6 2e-6} {0 3.3 3.3} {3.3 3.3 3.3}
} -result 1000.0

test release-mismatched {columns of other lengths fail} -body {
    measure::release_us {0 1e-6 2e-6} {0 3.3} {3.3 3.3 3.3}
} -returnCodes error -match glob -result {*do not match*}

test code-weights {bits read most significant first, with their weights} -body {
    set table [dict create time {0 1e-6} avdd {3.3 3.3} b2 {0 3.3} b1 {0 0} b0 {3.3 0}]
    list [measure::code_at $table {b2 b1 b0} avdd 1e-6] [measure::code_at $table {b2 b1 b0} avdd 0] \
        [measure::code_at $table {b0 b1 b2} avdd 1e-6]
} -result {4 1 1}

test code-outside {a time outside the record fails} -body {
    set table [dict create time {0 1e-6} avdd {3.3 3.3} b0 {0 0}]
    measure::code_at $table {b0} avdd 2e-6
} -returnCodes error -match glob -result {*outside the record*}

# Tune figures

# A tune record: x1 moves at one rate before 1 us and at another after, with
# the strobe held high and the reset low at the end unless told otherwise
proc tune_table {rising falling {clkt 3.3} {rst 0.0} {code {3.3 0 3.3}}} {
    set times {}
    set x1p {}
    for {set k 0} {$k <= 200} {incr k} {
        set time [expr {$k * 1e-8}]
        lappend times $time
        lappend x1p [expr {$time < 1e-6 ? $rising * $time : $rising * 1e-6 + $falling * ($time - 1e-6)}]
    }
    set count [llength $times]
    lassign $code t2 t1 t0
    return [dict create time $times x1p $x1p x1n [lrepeat $count 0.0] avdd [lrepeat $count 3.3] \
        rst33 [lrepeat $count $rst] clkt33 [lrepeat $count $clkt] \
        trim33_2 [lrepeat $count $t2] trim33_1 [lrepeat $count $t1] trim33_0 [lrepeat $count $t0]]
}

test tune-known {slopes of -0.4 and +0.4 V/us under 0.2 V read 500 ns, code 5} -body {
    set figures [measure::tune_figures [tune_table -0.4e6 0.4e6] 0.2 500e-9 {0.1e-6 0.9e-6} {1.1e-6 1.9e-6}]
    list [dict get $figures trim_code] [near [dict get $figures rc_ns] 500 1e-6] [near [dict get $figures rc_err_pct] 0 1e-6]
} -result {5 1 1}

test tune-short {faster slopes read a short RC and a negative error, either sign of x1} -body {
    set first [measure::tune_figures [tune_table -0.5e6 0.5e6] 0.2 500e-9 {0.1e-6 0.9e-6} {1.1e-6 1.9e-6}]
    set second [measure::tune_figures [tune_table 0.5e6 -0.5e6] 0.2 500e-9 {0.1e-6 0.9e-6} {1.1e-6 1.9e-6}]
    list [near [dict get $first rc_ns] 400 1e-6] [near [dict get $first rc_err_pct] -20 1e-6] \
        [near [dict get $second rc_ns] 400 1e-6]
} -result {1 1 1}

test tune-offset {an offset slope on both steps cancels} -body {
    set figures [measure::tune_figures [tune_table -0.3e6 0.5e6] 0.2 500e-9 {0.1e-6 0.9e-6} {1.1e-6 1.9e-6}]
    near [dict get $figures rc_ns] 500 1e-6
} -result 1

test tune-unfinished {a strobe low at the end reads 1000 everywhere} -body {
    set figures [measure::tune_figures [tune_table -0.4e6 0.4e6 0.0] 0.2 500e-9 {0.1e-6 0.9e-6} {1.1e-6 1.9e-6}]
    list [dict get $figures trim_code] [dict get $figures rc_ns] [dict get $figures rc_err_pct]
} -result {1000 1000 1000}

test tune-held-reset {a reset still high at the end reads 1000} -body {
    dict get [measure::tune_figures [tune_table -0.4e6 0.4e6 3.3 3.3] 0.2 500e-9 {0.1e-6 0.9e-6} {1.1e-6 1.9e-6}] rc_ns
} -result 1000

test tune-same-sign {slopes that keep their sign fail} -body {
    measure::tune_figures [tune_table 0.8e6 0.4e6] 0.2 500e-9 {0.1e-6 0.9e-6} {1.1e-6 1.9e-6}
} -returnCodes error -match glob -result {*do not change sign*}

test slope-few {a window with too few samples fails} -body {
    measure::slope {0 1e-6 2e-6 3e-6} {0 1 2 3} 1.1e-6 1.9e-6
} -returnCodes error -match glob -result {*too few*}

test first-high {the first sample above half of its own supply, not of a fixed level} -body {
    list [measure::first_high {0 1e-6 2e-6 3e-6} {0 0.5 0.7 1.2} {1.2 1.2 1.2 1.2}] \
        [measure::first_high {0 1e-6 2e-6 3e-6} {0 0.5 0.7 1.2} {0.8 0.8 1.6 1.6}]
} -result {2e-6 1e-6}

test first-high-never {a pin that stays low, or a short column, fails} -body {
    list [catch {measure::first_high {0 1e-6} {0 0.1} {1.2 1.2}} message] $message \
        [catch {measure::first_high {0 1e-6} {0} {1.2 1.2}}]
} -result {1 {measure: the pin never rises} 1}

cleanupTests
