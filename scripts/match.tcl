# The match bench: the model's DC transfer against the transistors' at the same corner
# usage as a command bench: tclsh scripts/match.tcl

source [file join [file dirname [file normalize [info script]]] model_params.tcl]
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

# The largest gap between two signed transfers over the inputs, in % FS
proc match_gap {model transistors} {
    if {[dict size $model] == 0 || [lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        error "match: the model has inputs [dict keys $model] and the transistors [dict keys $transistors]"
    }
    set gap 0.0
    dict for {vin value} $model {
        set other [dict get $transistors $vin]
        foreach number [list $value $other] {
            if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
                error "match: transfer '$number' at vin $vin is no number"
            }
        }
        set gap [expr {max($gap, abs($value - $other))}]
    }
    return $gap
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        # The whole-macro run is the long one, so it goes first and the block
        # benches run beside it.
        set whole [params::start dc_steps dc_steps]
        set parameters [params::extract]
        set folder [file join $::env(SIGNOFF_DIR) model]
        file mkdir $folder
        params::write $parameters [file join $folder parameters.txt]
        params::finish $whole {}
        set steps [params::step_transfers [params::folder dc_steps]]
        set model [dict create]
        set transistors [dict create]
        foreach vin {-1.0 0.0 1.0} name {m1 0 p1} {
            set record [model::run $folder $parameters [list dc $vin] \
                [expr {int(ceil($::model::window_start_ns / 500.0)) + $::model::window_periods + 8}] 1 dc_$name]
            dict set model $vin [dict get [model::transfer $record $vin] transfer_pct]
            dict set transistors $vin [dict get $steps $vin transfer_pct]
        }
        set gap [match_gap $model $transistors]
    } message]} {
        puts stderr "match: $message"
        exit 1
    }
    foreach vin {-1.0 0.0 1.0} name {m1 0 p1} {
        puts [format "model_pct_%s = %.6g" $name [dict get $model $vin]]
        puts [format "transistors_pct_%s = %.6g" $name [dict get $transistors $vin]]
    }
    puts [format "dc_pct = %.6g" $gap]
}
