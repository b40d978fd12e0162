# Window averages, transfer and wake-up figures from transient tables

namespace eval ::measure {
    # the plan's fixed figures
    variable full_scale 2.0
    variable gain [expr {65.0 / 64.0}]
    variable period 500e-9
    variable window_periods 16
}

# Table of numbers written by ngspice's wrdata (one scale, vector names on top)
proc ::measure::read_table {path names} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds no data"
    }

    set header [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 0 end]
    set wanted [concat time $names]
    if {[llength $header] != [llength $wanted]} {
        error "measure: $path has columns '$header', expected [llength $wanted]: $wanted"
    }
    foreach column $header name $wanted {
        if {![string match -nocase *$name* $column]} {
            error "measure: $path has column '$column' where '$name' was expected"
        }
    }

    set columns [lrepeat [llength $wanted] {}]
    set last -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $wanted]} {
            error "measure: $path line $row has [llength $words] fields, not [llength $wanted]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "measure: $path line $row holds '$word', which is no number"
            }
        }
        set time [lindex $words 0]
        if {$time < $last} {
            error "measure: $path line $row goes back in time"
        }
        set last $time
        set index 0
        foreach word $words {
            lset columns $index end+1 $word
            incr index
        }
    }
    set table [dict create]
    foreach name $wanted column $columns {
        dict set table $name $column
    }
    return $table
}

# Running trapezoid integral, one entry per sample
proc ::measure::cumulative {times values} {
    set sum 0.0
    set result [list 0.0]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        lappend result $sum
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Index of the last sample at or before time (binary search)
proc ::measure::locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::measure::check_window {times from to} {
    if {!($to > $from)} {
        error "measure: empty window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: window $from to $to lies outside the record [lindex $times 0] to [lindex $times end]"
    }
}

# Integral from the record's start to time, given the cumulative integral
proc ::measure::primitive {times values running time} {
    set index [measure::locate $times $time]
    set next [expr {min($index + 1, [llength $times] - 1)}]
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    set t1 [lindex $times $next]
    set v1 [lindex $values $next]
    set step [expr {$time - $t0}]
    if {$t1 > $t0} {
        set at [expr {$v0 + ($v1 - $v0) * $step / ($t1 - $t0)}]
    } else {
        set at $v0
    }
    return [expr {[lindex $running $index] + 0.5 * ($v0 + $at) * $step}]
}

proc ::measure::average {times values from to} {
    measure::check_window $times $from $to
    set running [measure::cumulative $times $values]
    return [expr {([measure::primitive $times $values $running $to] - [measure::primitive $times $values $running $from]) / ($to - $from)}]
}

proc ::measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    set index [measure::locate $times $time]
    set next [expr {min($index + 1, [llength $times] - 1)}]
    set t0 [lindex $times $index]
    set t1 [lindex $times $next]
    set v0 [lindex $values $index]
    if {$t1 <= $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $next] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc ::measure::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "measure: columns of unequal length"
    }
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

proc ::measure::largest_magnitude {times values from to} {
    measure::check_window $times $from $to
    set largest 0.0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && abs($value) > $largest} {
            set largest [expr {abs($value)}]
        }
    }
    return $largest
}

# Averages of each PWM period from origin on: {start end average}
proc ::measure::period_averages {times values origin period} {
    set running [measure::cumulative $times $values]
    set result {}
    set start $origin
    while {$start + $period <= [lindex $times end] * (1 + 1e-12)} {
        set end [expr {min($start + $period, [lindex $times end])}]
        set area [expr {[measure::primitive $times $values $running $end] - [measure::primitive $times $values $running $start]}]
        lappend result [list $start $end [expr {$area / ($end - $start)}]]
        set start [expr {$start + $period}]
    }
    return $result
}

# DC figures of one run
#   error from the window average alone, and the transfer with the first
#   integrator's charge added back: u = y/G - Rin*C1*dx1/Tw
proc ::measure::dc_figures {table vin from to rin c1} {
    variable full_scale
    variable gain
    set times [dict get $table time]
    set y [measure::difference [dict get $table outp] [dict get $table outn]]
    set x1 [measure::difference [dict get $table x1p] [dict get $table x1n]]
    set vref [measure::average $times [dict get $table vref] $from $to]
    if {$vref <= 0} {
        error "measure: VREF averages $vref V, so the window holds no run"
    }
    set duty [expr {[measure::average $times $y $from $to] / $vref}]
    set estimate [expr {$duty * $vref / $gain}]
    set charge [expr {[measure::value_at $times $x1 $to] - [measure::value_at $times $x1 $from]}]
    set corrected [expr {$estimate - $rin * $c1 * $charge / ($to - $from)}]
    return [dict create \
        duty $duty \
        err_pct [expr {100.0 * abs($estimate - $vin) / $full_scale}] \
        transfer_pct [expr {100.0 * abs($corrected - $vin) / $full_scale}] \
        offset_mv [expr {1000.0 * ($corrected - $vin)}] \
        dx1 $charge]
}

# Wake-up figures: sliding 16-period averages after enable
#   wake: end of the first window from which on every window holds within
#   limit_pct of full scale with both outputs switching in each of its periods
proc ::measure::wake_figures {table enable origin {vin 0.0} {limit_pct 1.0}} {
    variable full_scale
    variable gain
    variable period
    variable window_periods
    set times [dict get $table time]
    set vref [dict get $table vref]
    set y [measure::difference [dict get $table outp] [dict get $table outn]]

    # the period grid from the first one after enable
    set first [expr {$origin + ceil(($enable - $origin) / $period - 1e-9) * $period}]
    set differential [measure::period_averages $times $y $first $period]
    set positive [measure::period_averages $times [measure::ratio [dict get $table outp] $vref] $first $period]
    set negative [measure::period_averages $times [measure::ratio [dict get $table outn] $vref] $first $period]
    set count [llength $differential]
    if {$count < $window_periods} {
        error "measure: the record holds $count periods after enable, fewer than one window"
    }

    set switching {}
    foreach p $positive n $negative {
        set duty_p [lindex $p 2]
        set duty_n [lindex $n 2]
        lappend switching [expr {$duty_p > 0.02 && $duty_p < 0.98 && $duty_n > 0.02 && $duty_n < 0.98}]
    }

    set pop 0.0
    set windows {}
    for {set k 0} {$k + $window_periods <= $count} {incr k} {
        set sum 0.0
        set all_switching 1
        for {set j $k} {$j < $k + $window_periods} {incr j} {
            set sum [expr {$sum + [lindex $differential $j 2]}]
            set all_switching [expr {$all_switching && [lindex $switching $j]}]
        }
        set input [expr {$sum / $window_periods / $gain}]
        set error_pct [expr {100.0 * abs($input - $vin) / $full_scale}]
        set pop [expr {max($pop, 100.0 * abs($input) / $full_scale)}]
        lappend windows [list [lindex $differential [expr {$k + $window_periods - 1}] 1] \
            [expr {$error_pct <= $limit_pct && $all_switching}]]
    }

    set wake 1000.0
    for {set k [expr {[llength $windows] - 1}]} {$k >= 0 && [lindex $windows $k 1]} {incr k -1} {
        set wake [expr {1e6 * ([lindex $windows $k 0] - $enable)}]
    }
    return [dict create wake_us $wake pop_pct $pop windows [llength $windows]]
}

proc ::measure::ratio {values references} {
    set result {}
    foreach value $values reference $references {
        lappend result [expr {$reference > 0.1 ? $value / $reference : 0.0}]
    }
    return $result
}

# Centre of the first whole pulse above half of VREF after a time, less half a period
proc ::measure::grid_origin {times values vref after} {
    set period $::measure::period
    set rise ""
    set previous ""
    foreach time $times value $values reference $vref {
        if {$time < $after} {
            continue
        }
        set level [expr {$value - 0.5 * $reference}]
        if {$previous ne ""} {
            lassign $previous last_time last_level
            if {($level > 0) != ($last_level > 0)} {
                set crossing [expr {$last_time + ($time - $last_time) * $last_level / ($last_level - $level)}]
                if {$level > 0 && $rise eq ""} {
                    set rise $crossing
                } elseif {$level <= 0 && $rise ne ""} {
                    return [expr {0.5 * ($rise + $crossing) - 0.5 * $period}]
                }
            }
        }
        set previous [list $time $level]
    }
    error "measure: no whole pulse after $after s"
}

# First time a pin rises above half its own supply, in s
proc ::measure::first_high {times values supplies} {
    if {[llength $values] != [llength $times] || [llength $supplies] != [llength $times]} {
        error "measure: pin and supply columns do not match the time column"
    }
    foreach time $times value $values supply $supplies {
        if {$value > 0.5 * $supply} {
            return $time
        }
    }
    error "measure: the pin never rises"
}

# Loop start: the last time a reset falls through half its supply and stays
# low to the record's end, in us; 1000 when the reset is high at the end
proc ::measure::release_us {times values supplies} {
    if {[llength $values] != [llength $times] || [llength $supplies] != [llength $times]} {
        error "measure: reset and supply columns do not match the time column"
    }
    set last [expr {[llength $times] - 1}]
    if {[lindex $values $last] > 0.5 * [lindex $supplies $last]} {
        return 1000.0
    }
    for {set index $last} {$index > 0} {incr index -1} {
        set previous [expr {$index - 1}]
        set level [expr {[lindex $values $previous] - 0.5 * [lindex $supplies $previous]}]
        if {$level > 0} {
            set here [expr {[lindex $values $index] - 0.5 * [lindex $supplies $index]}]
            set t0 [lindex $times $previous]
            set t1 [lindex $times $index]
            return [expr {1e6 * ($t0 + ($t1 - $t0) * $level / ($level - $here))}]
        }
    }
    error "measure: the reset is never high in the record"
}

# Binary code of logic columns, most significant first, at a time
proc ::measure::code_at {table names supply time} {
    set times [dict get $table time]
    set threshold [expr {0.5 * [measure::value_at $times [dict get $table $supply] $time]}]
    set code 0
    foreach name $names {
        set code [expr {2 * $code + ([measure::value_at $times [dict get $table $name] $time] > $threshold)}]
    }
    return $code
}

# Least-squares slope of a column over a window, in units per second
proc ::measure::slope {times values from to} {
    measure::check_window $times $from $to
    set count 0
    set sum_t 0.0
    set sum_v 0.0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            incr count
            set sum_t [expr {$sum_t + $time}]
            set sum_v [expr {$sum_v + $value}]
        }
    }
    if {$count < 3} {
        error "measure: $count samples between $from and $to, too few for a slope"
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_v [expr {$sum_v / $count}]
    set numerator 0.0
    set denominator 0.0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set numerator [expr {$numerator + ($time - $mean_t) * ($value - $mean_v)}]
            set denominator [expr {$denominator + ($time - $mean_t) ** 2}]
        }
    }
    return [expr {$numerator / $denominator}]
}

# Tune figures: the SAR's code at the banks' gates, and Rin*C1 from the first
# integrator's two slopes under +vstep and -vstep. Everything reads 1000 when
# the SAR has not finished (its strobe is not held high) or the loop never runs.
proc ::measure::tune_figures {table vstep target first second} {
    set times [dict get $table time]
    set end [lindex $times end]
    set supply [measure::value_at $times [dict get $table avdd] $end]
    set finished [expr {[measure::value_at $times [dict get $table clkt33] $end] > 0.5 * $supply
        && [measure::value_at $times [dict get $table rst33] $end] < 0.5 * $supply}]
    if {!$finished} {
        return [dict create trim_code 1000 rc_ns 1000 rc_err_pct 1000]
    }
    set x1 [measure::difference [dict get $table x1p] [dict get $table x1n]]
    set rising [measure::slope $times $x1 {*}$first]
    set falling [measure::slope $times $x1 {*}$second]
    if {$rising * $falling >= 0} {
        error "measure: x1 slopes $rising and $falling V/s do not change sign with the input"
    }
    set rc [expr {2.0 * $vstep / abs($falling - $rising)}]
    return [dict create \
        trim_code [measure::code_at $table {trim33_2 trim33_1 trim33_0} avdd $end] \
        rc_ns [expr {1e9 * $rc}] \
        rc_err_pct [expr {100.0 * ($rc / $target - 1.0)}]]
}

# Figures of one dc bench run from the table in its folder, with the window from
# 'from' for 8 us; the plan's Rin and C1 add the charge term back
proc ::measure::dc_run {folder from} {
    set table [measure::read_table [file join $folder dc.dat] {outp outn vref x1p x1n x2p x2n power vinref rst33 avdd trim33_2 trim33_1 trim33_0}]
    set times [dict get $table time]
    set to [expr {$from + 8e-6}]
    set rin 20e3
    set c1 25e-12

    set vin [measure::average $times [dict get $table vinref] $from $to]
    set figures [measure::dc_figures $table $vin $from $to $rin $c1]
    dict set figures power_mw [expr {1e3 * [measure::average $times [dict get $table power] $from $to]}]
    set x1 [measure::difference [dict get $table x1p] [dict get $table x1n]]
    set x2 [measure::difference [dict get $table x2p] [dict get $table x2n]]
    dict set figures x1_max_v [measure::largest_magnitude $times $x1 [expr {$from - 2e-6}] $to]
    dict set figures x2_max_v [measure::largest_magnitude $times $x2 [expr {$from - 2e-6}] $to]

    # the loop's start after power-on, and the trim code at the banks' gates
    dict set figures start_us [measure::release_us $times [dict get $table rst33] [dict get $table avdd]]
    dict set figures trim_code [measure::code_at $table {trim33_2 trim33_1 trim33_0} avdd $to]
    return $figures
}

# Figures of one tune bench run from the table in its folder: the deck's step of
# 0.2 V, and the nominal Rin*C1 of 20 k and 25 pF
proc ::measure::tune_run {folder} {
    set table [measure::read_table [file join $folder tune.dat] {x1p x1n avdd rst33 clkt33 trim33_2 trim33_1 trim33_0}]
    return [measure::tune_figures $table 0.2 500e-9 {3.7e-6 4.5e-6} {4.7e-6 5.5e-6}]
}

proc ::measure::print {figures names} {
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
