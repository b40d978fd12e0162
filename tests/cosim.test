# Known-answer tests of the cosim bench's measurements, on ideal waveforms

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set work [file join $root build logic measure]
file mkdir $work

# the bench's own schedule, in ns
set slot 62.5
set hold_start 1078.625
set run_start 4078.625
set en_fall 9700.0
set codes {0 1 0 4 4 -4 -3 3 -1 2 -2 -2}

# Merge touching intervals and write a PWL with 0.1 ns edges centred on each switching time.
proc pwl {intervals {level 1.2}} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval from to
        if {$to <= $from} {
            continue
        }
        if {[llength $merged] && $from <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $to)}]
        } else {
            lappend merged [list $from $to]
        }
    }
    set points [list 0 0]
    foreach interval $merged {
        lassign $interval from to
        if {$from <= 0} {
            set points [list 0 $level]
        } else {
            lappend points [format %.4fn [expr {$from - 0.05}]] 0 [format %.4fn [expr {$from + 0.05}]] $level
        }
        lappend points [format %.4fn [expr {$to - 0.05}]] $level [format %.4fn [expr {$to + 0.05}]] 0
    }
    return "PWL([join $points { }])"
}

# Ideal outputs of the logic for the bench's stimulus. Options shift or break single signals.
proc ideal {args} {
    global slot hold_start run_start en_fall codes
    array set option {hold 48 shift_p {} shift_n {} swap 0 pd_pb 0 charge 8 strobe 0.5 code 5}
    array set option $args

    set run_start_now [expr {$hold_start + $option(hold) * $slot}]
    set p {}
    set n {}
    set strobe {}
    set period 0
    foreach q $codes {
        set start [expr {$run_start_now + 8 * $slot * $period}]
        set delay_p 0.0
        set delay_n 0.0
        foreach {which when delay} [concat $option(shift_p) $option(shift_n)] {
            if {$when == $period} {
                set delay_$which $delay
            }
        }
        lappend p [list [expr {$start + $slot * (4 - $q) / 2.0 + $delay_p}] [expr {$start + $slot * (12 + $q) / 2.0 + $delay_p}]]
        lappend n [list [expr {$start + $slot * (4 + $q) / 2.0 + $delay_n}] [expr {$start + $slot * (12 - $q) / 2.0 + $delay_n}]]
        lappend strobe [list [expr {$start + 7 * $slot}] [expr {$start + 8 * $slot}]]
        incr period
    }
    if {$option(swap)} {
        lassign [list $n $p] p n
    }

    # cut everything at power-down
    foreach name {p n strobe} {
        set cut {}
        foreach interval [set $name] {
            lassign $interval from to
            if {$from < $en_fall && $to > $from} {
                lappend cut [list $from [expr {min($to, $en_fall)}]]
            }
        }
        set $name $cut
    }
    set p_bar [list [list $hold_start $run_start_now]]
    set n_bar [list [list $hold_start $run_start_now]]
    set last $run_start_now
    foreach interval [lsort -real -index 0 $p] {
        lappend p_bar [list $last [lindex $interval 0]]
        set last [lindex $interval 1]
    }
    lappend p_bar [list $last $en_fall]
    set last $run_start_now
    foreach interval [lsort -real -index 0 $n] {
        lappend n_bar [list $last [lindex $interval 0]]
        set last [lindex $interval 1]
    }
    lappend n_bar [list $last $en_fall]
    if {$option(pd_pb)} {
        lappend p_bar [list [expr {$en_fall + 100}] 12000]
    }

    # RC-tune SAR: charges from hold clocks 6, 20 and 34, strobes after them
    # with the last one held to power-down, dis low from each charge to its
    # decision; trim reaches the code at the last decision and returns to
    # mid-scale at power-down
    set chg {}
    set clk_t {}
    set dis [list [list 0 $hold_start]]
    set last $hold_start
    foreach bit {0 1 2} {
        set rise [expr {$hold_start + (6 + 14 * $bit) * $slot}]
        set fall [expr {$rise + $option(charge) * $slot}]
        lappend chg [list $rise $fall]
        set strobe_end [expr {$bit == 2 ? $en_fall : $fall + ($option(strobe) + 1) * $slot}]
        lappend clk_t [list [expr {$fall + $option(strobe) * $slot}] $strobe_end]
        lappend dis [list $last $rise]
        set last [expr {$rise + 10 * $slot}]
    }
    lappend dis [list $last 12500]
    set decided [expr {$hold_start + 44 * $slot}]
    set trim {}
    foreach bit {0 1 2} {
        if {$option(code) & (1 << $bit) && $bit == 2} {
            lappend trim [pwl {{0 12500}}]
        } elseif {$option(code) & (1 << $bit)} {
            lappend trim [pwl [list [list $decided $en_fall]]]
        } elseif {$bit == 2} {
            lappend trim [pwl [list [list 0 $decided] [list $en_fall 12500]]]
        } else {
            lappend trim [pwl {}]
        }
    }

    return [list \
        en_a [pwl [list [list $hold_start $en_fall]]] \
        rst [pwl [list [list 0 $run_start_now] [list $en_fall 12500]]] \
        clk_q [pwl $strobe] \
        pwm_p [pwl $p] pwm_n [pwl $n] pwm_pb [pwl $p_bar] pwm_nb [pwl $n_bar] \
        trim0 [lindex $trim 0] trim1 [lindex $trim 1] trim2 [lindex $trim 2] \
        chg [pwl $chg] dis [pwl $dis] clk_t [pwl $clk_t]]
}

# Run the bench's control block on the given sources and return its figures.
proc measure {name sources} {
    global root work
    set handle [open [file join $root benches cosim.sp]]
    set bench [read $handle]
    close $handle
    if {![regexp {(?w)^\.control$.*^\.endc$} $bench control]} {
        error "no control block in benches/cosim.sp"
    }
    set deck [file join $work $name.sp]
    set handle [open $deck w]
    puts $handle "cosim measurement test $name"
    puts $handle ".param dvdd=1.2"
    puts $handle "vdvdd dvdd 0 {dvdd}"
    puts $handle "vclk clk 0 PULSE(0 {dvdd} 15.625n 1n 1n 30.25n 62.5n)"
    foreach {node source} $sources {
        puts $handle "v$node $node 0 $source"
        puts $handle "r$node $node 0 1meg"
    }
    puts $handle $control
    puts $handle ".end"
    close $handle
    catch {exec ngspice -b $deck 2>@1} output
    set figures [dict create output $output]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test ideal-figures {ideal logic gives the exact answers} -body {
    set figures [measure ideal [ideal]]
    list [near [dict get $figures hold_clocks] 48 0.001] \
        [near [dict get $figures duty_p_qp1] 0.625 0.001] [near [dict get $figures duty_n_qp1] 0.375 0.001] \
        [near [dict get $figures duty_p_qm3] 0.125 0.001] [near [dict get $figures duty_n_qp2_bubble] 0.25 0.001] \
        [expr {[dict get $figures duty_err_slots] < 0.01}] [expr {[dict get $figures centre_err_ns] < 0.02}] \
        [dict get $figures hold_state_bad] [dict get $figures run_state_bad] [dict get $figures pd_outputs_high] \
        [dict get $figures pd_state_bad] [dict get $figures clkq_bad] [dict get $figures boundary_glitches] \
        [expr {[dict get $figures chg_err_clocks] < 0.01}] [expr {[dict get $figures clkt_err_clocks] < 0.01}] \
        [expr {[dict get $figures dis_err_clocks] < 0.01}] [dict get $figures sar_bad] \
        [dict get $figures trim_code] [dict get $figures trim_pd]
} -result {1 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 0 5 4}

test hold-long {a hold one clock long reads 49} -body {
    set figures [measure hold49 [ideal hold 49]]
    near [dict get $figures hold_clocks] 49 0.001
} -result 1

test charge-short {a charge of 4 clocks in place of 8 reads 4 clocks off} -body {
    set figures [measure charge4 [ideal charge 4]]
    near [dict get $figures chg_err_clocks] 4 0.01
} -result 1

test strobe-early {a strobe with the falling edge of chg reads half a clock off} -body {
    set figures [measure strobe0 [ideal strobe 0]]
    near [dict get $figures clkt_err_clocks] 0.5 0.01
} -result 1

test trim-code {another code reads as that code, both orders of bits} -body {
    list [dict get [measure code2 [ideal code 2]] trim_code] [dict get [measure code3 [ideal code 3]] trim_code]
} -result {2 3}

test centre-worst-either-order {the worst centring error wins in either order} -body {
    set first [measure centre_a [ideal shift_p {p 1 2.0} shift_n {n 8 -1.0}]]
    set second [measure centre_b [ideal shift_p {p 1 -1.0} shift_n {n 8 2.0}]]
    list [near [dict get $first centre_err_ns] 2.0 0.02] [near [dict get $second centre_err_ns] 2.0 0.02] \
        [near [dict get $first centre_skew_ns] 2.0 0.02]
} -result {1 1 1}

test swapped-outputs {pwm_p and pwm_n swapped read as a duty error} -body {
    set figures [measure swapped [ideal swap 1]]
    list [near [dict get $figures duty_p_qp1] 0.375 0.001] [expr {[dict get $figures duty_err_slots] > 1.9}]
} -result {1 1}

test power-down-output {an output high in power-down is counted} -body {
    dict get [measure pd_pb [ideal pd_pb 1]] pd_outputs_high
} -result 1

test missing-output {a missing output is an ngspice error} -body {
    set sources [ideal]
    dict unset sources pwm_n
    set figures [measure missing $sources]
    regexp -nocase {error} [dict get $figures output]
} -result 1

cleanupTests
