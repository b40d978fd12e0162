# Parameters, build, run and record of the real-number model

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the parameter contract, in the testbench's order
    variable keys {
        vref_v rc1_factor rc2_factor gain_error
        ota1_a0_db ota1_ugb_mhz ota2_a0_db ota2_ugb_mhz swing1_v swing2_v
        th0_v th1_v th2_v th3_v th4_v th5_v th6_v th7_v hyst_v
        ron_ohm rise_ns fall_ns noise_nv
    }

    # compile order: the RTL last, so that it takes the model's timescale
    variable sources {
        model/krimo_int_model.sv model/krimo_quant_model.sv model/krimo_drv_model.sv
        model/krimo_model.sv model/tb_krimo_model.sv rtl/krimo_pwm.sv
    }

    variable period_ns 500.0
}

proc ::model::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Every key of the contract exactly once, each a number inside its physical range
proc ::model::check_params {params} {
    variable keys
    if {[catch {dict size $params}]} {
        error "model: parameters '$params' are no dict"
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "model: unknown parameter '$key'"
        }
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "model: parameter '$key' is missing"
        }
        if {![model::is_number [dict get $params $key]]} {
            error "model: parameter $key '[dict get $params $key]' is no number"
        }
    }

    # physical ranges; the integrators' series expansions hold from 40 dB of gain up
    foreach {key low high} {
        vref_v 1.0 5.0  rc1_factor 0.5 2.0  rc2_factor 0.5 2.0  gain_error -0.1 0.1
        ota1_a0_db 40 300  ota2_a0_db 40 300  ota1_ugb_mhz 1 1e8  ota2_ugb_mhz 1 1e8
        swing1_v 0.1 6.6  swing2_v 0.1 6.6  hyst_v -0.1 0.1
        ron_ohm 0 1000  rise_ns 0 20  fall_ns 0 20  noise_nv 0 1000
    } {
        set value [dict get $params $key]
        if {$value < $low || $value > $high} {
            error "model: parameter $key $value lies outside $low to $high"
        }
    }
    set previous -Inf
    foreach index {0 1 2 3 4 5 6 7} {
        set value [dict get $params th${index}_v]
        if {$value <= $previous || abs($value) > 2.0} {
            error "model: thresholds must rise within +-2 V, and th${index}_v is $value"
        }
        set previous $value
    }
    return $params
}

# A parameter file: 'key value' lines, # before a comment
proc ::model::read_params {path} {
    if {![file readable $path]} {
        error "model: no parameter file at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        regsub {#.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2} {
            error "model: line $number of $path is not 'key value': '[string trim $line]'"
        }
        lassign $words key value
        if {[dict exists $params $key]} {
            error "model: $key is given twice in $path"
        }
        dict set params $key $value
    }
    if {[catch {model::check_params $params} message]} {
        error "$message (in $path)"
    }
    return $params
}

# Plusargs of the testbench, in the contract's order
proc ::model::plusargs {params} {
    variable keys
    model::check_params $params
    set arguments {}
    foreach key $keys {
        lappend arguments [format "+%s=%.17g" $key [dict get $params $key]]
    }
    return $arguments
}

# Plusargs of a stimulus: {dc VIN} or {sine AMPLITUDE_DBFS FREQUENCY_HZ PHASE_RAD}
proc ::model::stimulus_args {stimulus} {
    set kind [lindex $stimulus 0]
    set values [lrange $stimulus 1 end]
    switch -- $kind {
        dc {
            set names {vin_v}
        }
        sine {
            set names {amplitude_dbfs frequency_hz phase_rad}
        }
        default {
            error "model: stimulus '$stimulus' is neither dc nor sine"
        }
    }
    if {[llength $values] != [llength $names]} {
        error "model: a $kind stimulus takes $names, not '$values'"
    }
    set arguments [list +stimulus=$kind]
    foreach name $names value $values {
        if {![model::is_number $value]} {
            error "model: stimulus $name '$value' is no number"
        }
        lappend arguments [format "+%s=%.17g" $name $value]
    }
    if {$kind eq "sine" && [lindex $values 1] <= 0} {
        error "model: a sine needs a positive frequency"
    }
    return $arguments
}

# Compile the model into folder once; a fresh folder always builds from source
proc ::model::build {folder} {
    variable root
    variable sources
    set image [file join $folder krimo_model.vvp]
    if {[file exists $image]} {
        return $image
    }
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "model: iverilog and vvp are needed"
    }
    file mkdir $folder
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image.part {*}$files 2>@1} message]} {
        file delete $image.part
        error "model: iverilog failed: $message"
    }
    file rename -force $image.part $image
    return $image
}

# One run of the model: writes NAME.args and NAME.dat in folder and returns the record
proc ::model::run {folder params stimulus periods seed name} {
    set arguments [concat [model::plusargs $params] [model::stimulus_args $stimulus]]
    if {![string is integer -strict $periods] || $periods < 1} {
        error "model: periods '$periods' is no positive count"
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "model: seed '$seed' is no count"
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "model: run name '$name' is no plain file name"
    }
    set image [model::build $folder]
    set record [file join $folder $name.dat]
    lappend arguments +periods=$periods +seed=$seed +record=$record
    file delete $record

    set handle [open [file join $folder $name.args] w]
    puts $handle [join $arguments \n]
    close $handle

    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "model: vvp failed on $name: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|.*error).*$} $output line]} {
        error "model: vvp reported '$line' on $name"
    }
    return [model::read_record $record]
}

# The record: a line a period (index, start in ns, code played, x1 and x2 at its
# start, mean of outp - outn), one line with the state after the last period, and
# a closing comment with the count
proc ::model::read_record {path} {
    if {![file readable $path]} {
        error "model: no record at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3 || ![string match "# krimo_model record*" [lindex $lines 0]]} {
        error "model: $path is no model record"
    }
    if {![regexp {^# end of (\d+) periods$} [lindex $lines end] -> count]} {
        error "model: $path ends without its closing line, so the run did not finish"
    }
    set rows [lrange $lines 1 end-2]
    if {[llength $rows] != $count} {
        error "model: $path holds [llength $rows] periods, not $count"
    }

    set start {}
    set codes {}
    set x1 {}
    set x2 {}
    set y {}
    set index 0
    foreach line $rows {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6 || [lindex $words 0] ne $index} {
            error "model: line [expr {$index + 2}] of $path is garbled: '$line'"
        }
        lassign $words - time code first second mean
        if {![string is integer -strict $code] || $code < -4 || $code > 4} {
            error "model: period $index of $path played '$code', not one of -4 to 4"
        }
        foreach value [list $time $first $second $mean] {
            if {![model::is_number $value]} {
                error "model: period $index of $path holds '$value', no number"
            }
        }
        lappend start $time
        lappend codes $code
        lappend x1 $first
        lappend x2 $second
        lappend y $mean
        incr index
    }
    set words [regexp -all -inline {\S+} [lindex $lines end-1]]
    if {[llength $words] != 5 || [lindex $words 0] ne $count || [lindex $words 2] ne "end"
            || ![model::is_number [lindex $words 1]] || ![model::is_number [lindex $words 3]]
            || ![model::is_number [lindex $words 4]]} {
        error "model: the closing state of $path is garbled: '[lindex $lines end-1]'"
    }
    lappend start [lindex $words 1]
    lappend x1 [lindex $words 3]
    lappend x2 [lindex $words 4]
    return [dict create start_ns $start codes $codes x1 $x1 x2 $x2 y $y]
}
