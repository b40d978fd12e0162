# Design sweeps of the real-number model, one part a call, written as markdown
# usage: tclsh scripts/model_sweep.tcl PART PARAMETERS FOLDER
#   PART is amplitude (SNDR against amplitude, and the spectrum at -1 dBFS), rc (both
#   RC factors together), rc2 (rc2_factor alone) or idle (idle tones at the offsets of
#   model_offsets.txt beside the parameter file); FOLDER takes the runs and PART.md

source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "model_sweep.tcl: give the part, the parameter file and the output folder"
    exit 2
}
lassign $argv part path folder
set nominal [model::read_params $path]
file mkdir $folder

set count $model::spectrum_periods
set settle $model::settle
set rate $model::rate
set frequency [model::tone $count]
set phases {0.0 1.5}

set lines {}
proc emit {line} {
    global lines
    lappend lines $line
    puts $line
    flush stdout
}

# SNDR of one run at amplitude (dBFS) and phase, and its codes
proc sndr_run {params amplitude phase name} {
    global folder count settle rate frequency
    set record [model::run $folder $params [list sine $amplitude $frequency $phase] \
        [expr {$settle + $count}] 1 $name]
    set codes [lrange [dict get $record codes] $settle end]
    return [list [dict get [loop::sndr $codes $rate $frequency] sndr_db] $codes]
}

# SNDR at -1 dBFS over the phases: mean and range
proc sndr_phases {params name} {
    global phases
    set figures {}
    foreach phase $phases {
        lappend figures [lindex [sndr_run $params -1.0 $phase ${name}_$phase] 0]
    }
    set mean [expr {[tcl::mathop::+ {*}$figures] / [llength $figures]}]
    return [format "%.1f (%.1f to %.1f)" $mean [tcl::mathfunc::min {*}$figures] [tcl::mathfunc::max {*}$figures]]
}

switch -- $part {
    amplitude {
        emit "SNDR against amplitude, [format %.2f $frequency] Hz, $count periods after $settle, phase 0, nominal parameters."
        emit ""
        emit "| amplitude (dBFS) | SNDR (dB) |"
        emit "|---|---|"
        foreach amplitude {-100 -90 -80 -70 -60 -50 -40 -30 -20 -10 -6 -3 -2 -1 0} {
            lassign [sndr_run $nominal $amplitude 0.0 amplitude_$amplitude] sndr codes
            emit [format "| %d | %.1f |" $amplitude $sndr]
            if {$amplitude == -1} {
                set spectrum [model::power_spectrum $codes]
            }
        }

        # spectrum at -1 dBFS, in dBFS a bin, for the picture
        set reference [model::full_scale_power [dict get $nominal vref_v]]
        set handle [open [file join $folder spectrum_minus1.dat] w]
        puts $handle "# frequency_hz power_dbfs: -1 dBFS at [format %.4f $frequency] Hz, Hann window, $count periods"
        set resolution [expr {$rate / $count}]
        for {set k 1} {$k < [llength $spectrum]} {incr k} {
            set power [expr {max([lindex $spectrum $k], 1e-30)}]
            puts $handle [format "%.4f %.3f" [expr {$k * $resolution}] [expr {10.0 * log10($power / $reference)}]]
        }
        close $handle
    }
    rc {
        emit "SNDR at -1 dBFS against rc1_factor and rc2_factor together, mean over phases $phases rad with their range."
        emit ""
        emit "| RC factor | SNDR (dB) |"
        emit "|---|---|"
        foreach factor {0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25} {
            set params [dict replace $nominal rc1_factor $factor rc2_factor $factor]
            emit "| $factor | [sndr_phases $params rc_$factor] |"
        }
    }
    rc2 {
        emit "SNDR at -1 dBFS against rc2_factor alone, mean over phases $phases rad with their range."
        emit ""
        emit "| rc2_factor | SNDR (dB) |"
        emit "|---|---|"
        foreach factor {0.75 0.8 0.87 1.0 1.15 1.3 1.5} {
            set params [dict replace $nominal rc2_factor $factor]
            emit "| $factor | [sndr_phases $params rc2_$factor] |"
        }
    }
    idle {
        # the whole macro's offsets as the offset row's mismatch samples measured them
        set handle [open [file join [file dirname $path] model_offsets.txt]]
        set offsets {}
        foreach line [split [read $handle] \n] {
            regsub {#.*} $line {} line
            lappend offsets {*}[regexp -all -inline {\S+} $line]
        }
        close $handle
        if {[llength $offsets] == 0} {
            error "model_sweep: no offsets in model_offsets.txt"
        }
        set idle_count $model::noise_periods
        emit "Idle tones with the measured offsets: $idle_count periods after $settle, largest in-band bin and its neighbours, parameters of [file tail $path]."
        emit ""
        emit "| offset (mV) | largest tone (dBFS) | at (Hz) | in-band noise (dBFS) |"
        emit "|---|---|---|---|"
        foreach offset $offsets {
            set record [model::run $folder $nominal [list dc [expr {1e-3 * $offset}]] \
                [expr {$settle + $idle_count}] 1 idle_$offset]
            set codes [lrange [dict get $record codes] $settle end]
            set tone [model::largest_tone $codes $rate [dict get $nominal vref_v]]
            set noise [model::noise_figures $codes $rate "" [dict get $nominal vref_v]]
            emit [format "| %+.3f | %.1f | %.0f | %.1f |" $offset [dict get $tone tone_dbfs] \
                [dict get $tone frequency] [dict get $noise noise_dbfs]]
        }
    }
    default {
        puts stderr "model_sweep.tcl: part '$part' is none of amplitude, rc, rc2, idle"
        exit 2
    }
}

set handle [open [file join $folder $part.md] w]
puts $handle [join $lines \n]
close $handle
