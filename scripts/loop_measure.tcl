# Spectrum and window figures of a code record

package require math::fourier
source [file join [file dirname [file normalize [info script]]] loop.tcl]

proc ::loop::check_codes {codes} {
    if {[llength $codes] == 0} {
        error "loop: the code record is empty"
    }
    set index 0
    foreach q $codes {
        if {![string is integer -strict $q] || $q < -4 || $q > 4} {
            error "loop: entry $index of the code record, '$q', is not one of -4 to 4"
        }
        incr index
    }
}

# Codes from a file, whitespace between them and # before a comment
proc ::loop::read_codes {path} {
    if {![file readable $path]} {
        error "loop: no code record at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set codes {}
    foreach line [split $text \n] {
        regsub {#.*} $line {} line
        lappend codes {*}[regexp -all -inline {\S+} $line]
    }
    if {[catch {loop::check_codes $codes} message]} {
        error "$message (in $path)"
    }
    return $codes
}

# SNDR of a record sampled at rate with a coherent tone at frequency, over low to high.
# A Hann window puts the tone in its bin +-2 and DC in bins 0 to 2, so bins within 3 of
# the tone are the signal, bins 0 to 2 are left out, and every other bin in the band,
# harmonics included, counts as noise and distortion.
proc ::loop::sndr {record rate frequency {low 20.0} {high 20000.0}} {
    set count [llength $record]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "loop: a record of $count samples is not a power of two from 64 up"
    }
    foreach value [list $rate $frequency $low $high] name {rate frequency low high} {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "loop: $name '$value' is no number"
        }
    }
    if {!($rate > 0 && $low > 0 && $low < $frequency && $frequency < $high && $high <= $rate / 2)} {
        error "loop: need 0 < low < frequency < high <= rate/2, not $low, $frequency, $high at $rate"
    }
    set resolution [expr {double($rate) / $count}]
    set bin [expr {round($frequency / $resolution)}]
    if {abs($frequency / $resolution - $bin) > 1e-6} {
        error "loop: $frequency Hz does not fall on a bin of $resolution Hz"
    }

    set sum 0.0
    foreach value $record {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "loop: record entry '$value' is no number"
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
    set spectrum [math::fourier::dft $windowed]

    set first [expr {max(int(ceil($low / $resolution)), 3)}]
    set last [expr {int(floor($high / $resolution))}]
    if {$bin - 3 < $first || $bin + 3 > $last} {
        error "loop: the tone's bins reach out of the band"
    }
    set signal 0.0
    set noise 0.0
    for {set k $first} {$k <= $last} {incr k} {
        lassign [lindex $spectrum $k] re im
        set power [expr {$re * $re + $im * $im}]
        if {abs($k - $bin) <= 3} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {!($signal > 0 && $noise > 0)} {
        error "loop: no signal or no noise in the band (signal $signal, noise $noise)"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
        bin $bin frequency [expr {$bin * $resolution}] resolution $resolution]
}

# Share of window positions whose mean code reads more than limit_pct of full scale
# off vin, a window reading mean(q) VREF / (4 G). worst_pct keeps its sign.
proc ::loop::window_share {codes vin {limit_pct 1.0} {length 16}} {
    variable vref
    variable gain
    variable full_scale
    loop::check_codes $codes
    if {![string is double -strict $vin] || [regexp -nocase {nan|inf} $vin]} {
        error "loop: vin '$vin' is no number"
    }
    if {![string is integer -strict $length] || $length < 1} {
        error "loop: window length '$length' is no positive count"
    }
    set count [llength $codes]
    if {$count < $length} {
        error "loop: $count codes hold no window of $length"
    }

    set scale [expr {100.0 * $vref / (4.0 * $gain * $length * $full_scale)}]
    set sum 0
    foreach q [lrange $codes 0 [expr {$length - 1}]] {
        incr sum $q
    }
    set bad 0
    set worst 0.0
    set positions [expr {$count - $length + 1}]
    for {set k 0} {$k < $positions} {incr k} {
        if {$k > 0} {
            incr sum [expr {[lindex $codes [expr {$k + $length - 1}]] - [lindex $codes [expr {$k - 1}]]}]
        }
        set error_pct [expr {$sum * $scale - 100.0 * $vin / $full_scale}]
        if {abs($error_pct) > $limit_pct} {
            incr bad
        }
        if {abs($error_pct) > abs($worst)} {
            set worst $error_pct
        }
    }
    return [dict create share [expr {double($bad) / $positions}] bad $bad \
        positions $positions worst_pct $worst]
}
