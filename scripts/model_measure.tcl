# Figures of the real-number model: spectrum, noise, windows and DC transfer

package require math::fourier
source [file join [file dirname [file normalize [info script]]] loop_measure.tcl]
source [file join [file dirname [file normalize [info script]]] model_run.tcl]

namespace eval ::model {
    variable rate 2e6
    variable full_scale 2.0
    variable gain [expr {65.0 / 64.0}]

    # the dc bench's window and its nominal Rin*C1
    variable window_start_ns 8000.0
    variable window_periods 16
    variable rin 20e3
    variable c1 25e-12

    # record lengths in periods; settle periods come first and are left out
    variable settle 1024
    variable spectrum_periods 65536
    variable noise_periods 32768
    variable dc_settle 32
    variable dc_codes 4096
}

# A-weighting in dB (IEC 61672-1)
proc ::model::a_weighting_db {frequency} {
    if {![model::is_number $frequency] || $frequency <= 0} {
        error "model: frequency '$frequency' is no positive number"
    }
    set f2 [expr {double($frequency) * $frequency}]
    set response [expr {pow(12194.0, 2) * $f2 * $f2
        / (($f2 + pow(20.6, 2)) * sqrt(($f2 + pow(107.7, 2)) * ($f2 + pow(737.9, 2))) * ($f2 + pow(12194.0, 2)))}]
    return [expr {20.0 * log10($response) + 2.0}]
}

# Mean-square power of a full-scale sine in codes: 2 V peak times 4G/VREF
proc ::model::full_scale_power {vref} {
    variable full_scale
    variable gain
    set amplitude [expr {$full_scale * 4.0 * $gain / $vref}]
    return [expr {$amplitude * $amplitude / 2.0}]
}

# Power of each bin from 0 to N/2 of a code record, windowed as loop::sndr windows
# it (mean removed, Hann window). Each bin's power is 16 |X_k|^2 / (3 N^2), so that
# a sine of amplitude A gives A^2/2 over its bins and white noise its variance over
# all bins.
proc ::model::power_spectrum {record} {
    set count [llength $record]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "model: a record of $count samples is not a power of two from 64 up"
    }
    set sum 0.0
    foreach value $record {
        if {![model::is_number $value]} {
            error "model: record entry '$value' is no number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set windowed {}
    set n 0
    set step [expr {2.0 * acos(-1) / $count}]
    foreach value $record {
        lappend windowed [expr {($value - $mean) * (0.5 - 0.5 * cos($step * $n))}]
        incr n
    }
    set scale [expr {16.0 / (3.0 * double($count) * $count)}]
    set powers {}
    foreach pair [lrange [math::fourier::dft $windowed] 0 [expr {$count / 2}]] {
        lassign $pair re im
        lappend powers [expr {$scale * ($re * $re + $im * $im)}]
    }
    return $powers
}

# Band powers of a code record: the tone in its bin +-3, bins 0 to 2 left out (the
# window spreads DC over them), every other bin from low to high counted as noise
# and distortion, also A-weighted. frequency "" means no tone.
proc ::model::band_powers {record rate frequency {low 20.0} {high 20000.0}} {
    set count [llength $record]
    foreach value [list $rate $low $high] name {rate low high} {
        if {![model::is_number $value]} {
            error "model: $name '$value' is no number"
        }
    }
    if {!($rate > 0 && $low > 0 && $low < $high && $high <= $rate / 2)} {
        error "model: need 0 < low < high <= rate/2, not $low, $high at $rate"
    }
    set powers [model::power_spectrum $record]
    set resolution [expr {double($rate) / $count}]
    set bin -100
    if {$frequency ne ""} {
        if {![model::is_number $frequency] || $frequency <= $low || $frequency >= $high} {
            error "model: tone '$frequency' is not inside the band"
        }
        set bin [expr {round($frequency / $resolution)}]
        if {abs($frequency / $resolution - $bin) > 1e-6} {
            error "model: $frequency Hz does not fall on a bin of $resolution Hz"
        }
    }
    set first [expr {max(int(ceil($low / $resolution)), 3)}]
    set last [expr {int(floor($high / $resolution))}]
    if {$frequency ne "" && ($bin - 3 < $first || $bin + 3 > $last)} {
        error "model: the tone's bins reach out of the band"
    }
    set signal 0.0
    set noise 0.0
    set weighted 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set power [lindex $powers $k]
        if {abs($k - $bin) <= 3} {
            set signal [expr {$signal + $power}]
        } else {
            set weight [expr {pow(10.0, [model::a_weighting_db [expr {$k * $resolution}]] / 10.0)}]
            set noise [expr {$noise + $power}]
            set weighted [expr {$weighted + $weight * $power}]
        }
    }
    if {!($noise > 0)} {
        error "model: no noise in the band, as from a loop that plays one code throughout"
    }
    if {$frequency ne "" && !($signal > 0)} {
        error "model: no tone in its bins"
    }
    return [dict create signal $signal noise $noise noise_a $weighted resolution $resolution \
        first $first last $last bin $bin]
}

# Noise figures of a code record: in-band noise (and distortion) in dBFS and
# input-referred uVrms, A-weighted in dBFS, and the signal in dBFS
proc ::model::noise_figures {record rate frequency vref} {
    variable gain
    set powers [model::band_powers $record $rate $frequency]
    set reference [model::full_scale_power $vref]
    set noise [dict get $powers noise]
    set figures [dict create \
        noise_dbfs [expr {10.0 * log10($noise / $reference)}] \
        noise_a_dbfs [expr {10.0 * log10([dict get $powers noise_a] / $reference)}] \
        noise_uvrms [expr {1e6 * sqrt($noise) * $vref / (4.0 * $gain)}]]
    if {$frequency ne ""} {
        dict set figures signal_dbfs [expr {10.0 * log10([dict get $powers signal] / $reference)}]
    }
    return $figures
}

# Largest in-band tone of an idle record: the bin from low to high (leaving out bins 0
# to 2) with the most power, summed over it and its two neighbours as the Hann window
# spreads it, in dBFS against a full-scale sine
proc ::model::largest_tone {record rate vref {low 20.0} {high 20000.0}} {
    set powers [model::power_spectrum $record]
    set count [llength $record]
    set resolution [expr {double($rate) / $count}]
    set first [expr {max(int(ceil($low / $resolution)), 3)}]
    set last [expr {int(floor($high / $resolution))}]
    if {$last < $first + 2} {
        error "model: the band holds no bins at $resolution Hz"
    }
    set best $first
    for {set k $first} {$k <= $last} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $best]} {
            set best $k
        }
    }
    set power [expr {[lindex $powers [expr {$best - 1}]] + [lindex $powers $best] + [lindex $powers [expr {$best + 1}]]}]
    if {!($power > 0)} {
        error "model: no power in the band"
    }
    return [dict create frequency [expr {$best * $resolution}] \
        tone_dbfs [expr {10.0 * log10($power / [model::full_scale_power $vref])}]]
}

# AES17 dynamic range from a record of a -60 dBFS tone: its ratio to the A-weighted
# noise and distortion, plus 60 dB
proc ::model::dynamic_range_a {record rate frequency} {
    set powers [model::band_powers $record $rate $frequency]
    return [expr {10.0 * log10([dict get $powers signal] / [dict get $powers noise_a]) + 60.0}]
}

# Index of the period that starts at time_ns
proc ::model::period_at {record time_ns} {
    set index 0
    foreach start [dict get $record start_ns] {
        if {abs($start - $time_ns) < 1e-3} {
            return $index
        }
        incr index
    }
    error "model: no period of the record starts at $time_ns ns"
}

# Window transfer as the dc bench reads it: u = y/G - Rin*C1*dx1/Tw over the 16
# periods from window_start_ns, with the plan's Rin and C1. Both in % FS, signed.
proc ::model::transfer {record vin} {
    variable gain
    variable full_scale
    variable window_start_ns
    variable window_periods
    variable rin
    variable c1
    variable period_ns
    if {![model::is_number $vin]} {
        error "model: vin '$vin' is no number"
    }
    set first [model::period_at $record $window_start_ns]
    set last [expr {$first + $window_periods - 1}]
    set y [dict get $record y]
    if {$last >= [llength $y]} {
        error "model: the record ends before the window does"
    }
    set mean [expr {[tcl::mathop::+ {*}[lrange $y $first $last]] / double($window_periods)}]
    set x1 [dict get $record x1]
    set charge [expr {[lindex $x1 [expr {$last + 1}]] - [lindex $x1 $first]}]
    set estimate [expr {$mean / $gain}]
    set corrected [expr {$estimate - $rin * $c1 * $charge / ($window_periods * $period_ns * 1e-9)}]
    return [dict create \
        err_pct [expr {100.0 * ($estimate - $vin) / $full_scale}] \
        transfer_pct [expr {100.0 * ($corrected - $vin) / $full_scale}]]
}

# Share of 16-period windows more than 1 % FS off at vin, as loop::window_share reads
# them. That proc takes VREF as 2.5 V, so vin and the limit are scaled to its VREF and
# the worst window back.
proc ::model::window_share {codes vin vref} {
    set ratio [expr {$loop::vref / double($vref)}]
    set figures [loop::window_share $codes [expr {$vin * $ratio}] [expr {1.0 * $ratio}]]
    dict set figures worst_pct [expr {[dict get $figures worst_pct] / $ratio}]
    return $figures
}

# The worse of two window shares
proc ::model::worse {first second} {
    foreach value [list $first $second] {
        if {![model::is_number $value]} {
            error "model: share '$value' is no number"
        }
    }
    return [expr {$first >= $second ? $first : $second}]
}

# The tone nearest 1 kHz that falls on a bin of a record of count periods
proc ::model::tone {count} {
    variable rate
    set resolution [expr {$rate / $count}]
    return [expr {round(1000.0 / $resolution) * $resolution}]
}

# Everything the model bench reports, for one parameter dict. Runs go to folder.
proc ::model::figures {params folder {seed 1}} {
    variable rate
    variable settle
    variable spectrum_periods
    variable noise_periods
    variable dc_settle
    variable dc_codes
    variable window_periods
    model::check_params $params
    set vref [dict get $params vref_v]

    # -1 dBFS for SNDR
    set frequency [model::tone $spectrum_periods]
    set record [model::run $folder $params [list sine -1.0 $frequency 0.0] \
        [expr {$settle + $spectrum_periods}] $seed sine_minus1]
    set codes [lrange [dict get $record codes] $settle end]
    set sndr [dict get [loop::sndr $codes $rate $frequency] sndr_db]

    # -60 dBFS for the dynamic range
    set frequency [model::tone $noise_periods]
    set record [model::run $folder $params [list sine -60.0 $frequency 0.0] \
        [expr {$settle + $noise_periods}] $seed sine_minus60]
    set codes [lrange [dict get $record codes] $settle end]
    set dr_a [model::dynamic_range_a $codes $rate $frequency]
    set minus60 [model::noise_figures $codes $rate $frequency $vref]

    # idle, whose start also gives the transfer at 0
    set record [model::run $folder $params {dc 0.0} [expr {$settle + $noise_periods}] $seed idle]
    set idle [model::noise_figures [lrange [dict get $record codes] $settle end] $rate "" $vref]
    set transfer(0) [dict get [model::transfer $record 0.0] transfer_pct]

    # +-1 V: windows and transfer
    set shares {}
    foreach vin {1.0 -1.0} name {p1 m1} {
        set record [model::run $folder $params [list dc $vin] \
            [expr {$dc_settle + $dc_codes + $window_periods - 1}] $seed dc_$name]
        set transfer($name) [dict get [model::transfer $record $vin] transfer_pct]
        set share($name) [expr {100.0 * [dict get \
            [model::window_share [lrange [dict get $record codes] $dc_settle end] $vin $vref] share]}]
    }

    return [dict create \
        sndr_db $sndr \
        dr_a_db $dr_a \
        idle_dbfs [dict get $idle noise_dbfs] \
        idle_uvrms [dict get $idle noise_uvrms] \
        minus60_dbfs [dict get $minus60 noise_dbfs] \
        minus60_uvrms [dict get $minus60 noise_uvrms] \
        window_share_pct [model::worse $share(p1) $share(m1)] \
        window_share_p1_pct $share(p1) \
        window_share_m1_pct $share(m1) \
        transfer_pct_m1 $transfer(m1) \
        transfer_pct_0 $transfer(0) \
        transfer_pct_p1 $transfer(p1)]
}
