# Parameters of the real-number model from the block benches at one corner
# usage as a command bench: tclsh scripts/model_params.tcl (prints every key as 'key = value')

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the keys of the model's parameter file, in its order
    variable keys {
        vref_v rc1_factor rc2_factor gain_error ota1_a0_db ota1_ugb_mhz ota2_a0_db ota2_ugb_mhz
        swing1_v swing2_v th0_v th1_v th2_v th3_v th4_v th5_v th6_v th7_v hyst_v
        ron_ohm rise_ns fall_ns noise_nv
    }

    # the plan's VREF, which the corners share, and its loop values
    variable vref 2.5
    variable gain [expr {65.0 / 64.0}]
    variable int2_rc 1.23e-6
    variable int2_step 0.2
    variable band_hz [expr {20000.0 - 20.0}]
}

# Work folder, header and netlist that signoff hands a command bench
proc ::params::environment {} {
    set found [dict create]
    foreach {key name} {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "params: $name is not set; run through signoff"
        }
        dict set found $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $found $key]]} {
            error "params: no $key at [dict get $found $key]"
        }
    }
    if {![file isdirectory [dict get $found dir]]} {
        error "params: no work folder at [dict get $found dir]"
    }
    return $found
}

# Text of a project file with its project includes written in place and $ROOT set,
# as signoff does for a deck
proc ::params::expand {path} {
    variable root
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> target]} {
            if {[file pathtype $target] ne "absolute"} {
                set target [file normalize [file join [file dirname $path] $target]]
            }
            if {![file readable $target]} {
                error "params: [file tail $path] includes $target, which is not there"
            }
            lappend result "* from [file tail $target]" [params::expand $target]
            continue
        }
        lappend result [string map [list {$ROOT} $root] $line]
    }
    return [join $result \n]
}

# A bench's body below its title line, with replacements, each of which must match exactly once
proc ::params::body {bench {replacements {}}} {
    variable root
    set path [file join $root benches $bench.sp]
    if {![file readable $path]} {
        error "params: no bench deck $path"
    }
    set text [params::expand $path]
    set title [lindex [split $text \n] 0]
    set text [join [lrange [split $text \n] 1 end] \n]
    foreach {pattern replacement} $replacements {
        set count [regsub -all -line -- $pattern $text $replacement text]
        if {$count != 1} {
            error "params: '$pattern' matches $count times in $bench.sp, not once"
        }
    }
    return [list $title $text]
}

# Every krimo_ and kit standard cell that a deck instantiates must come with the netlist
proc ::params::check_cells {text netlist} {
    set handle [open $netlist]
    set cells [read $handle]
    close $handle
    set defined [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} "$cells\n$text"]
    set names {}
    foreach {match name} $defined {
        lappend names [string tolower $name]
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x} $line]} {
            continue
        }
        foreach word [regexp -all -inline {\S+} $line] {
            if {[regexp -nocase {^(krimo_\w+|sg13g2_\w+)$} $word] && [string tolower $word] ni $names} {
                error "params: the netlist holds no $word; list it in the bench's cell"
            }
        }
    }
}

# Figures a run printed as 'name = number'; each wanted one must be there exactly once
proc ::params::figures {log wanted} {
    set printed [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend printed $name $value
        }
    }
    set result [dict create]
    foreach name $wanted {
        if {![dict exists $printed $name]} {
            error "params: the run printed no $name"
        }
        set values [dict get $printed $name]
        if {[llength $values] != 1} {
            error "params: the run printed $name [llength $values] times"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "params: $name = $value is no number"
        }
        dict set result $name $value
    }
    return $result
}

# Lines of an ngspice log that void its run
proc ::params::failures {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|no such vector|simulation interrupted|aborted|timestep too small|singular matrix} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Folder of one run inside the work folder
proc ::params::folder {name} {
    return [file join [dict get [params::environment] dir] $name]
}

# Write a deck into its own folder, run it on one thread, and return the wanted figures
proc ::params::run {name bench wanted {replacements {}}} {
    return [params::finish [params::start $name $bench $replacements] $wanted]
}

# Write a deck into its own folder and start ngspice on it in the background
proc ::params::start {name bench {replacements {}}} {
    set place [params::environment]
    lassign [params::body $bench $replacements] title body
    params::check_cells $body [dict get $place netlist]
    set text [join [list $title \
        ".include [dict get $place header]" \
        ".include [dict get $place netlist]" \
        ".control" "set num_threads=1" ".endc" \
        $body] \n]

    set folder [params::folder $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder $bench.sp]
    set log [file join $folder $bench.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    set here [pwd]
    cd $folder
    set pipe [open [list | ngspice -b $deck > $log 2>@1] w]
    cd $here
    return [dict create name $name pipe $pipe log $log start [clock milliseconds]]
}

# Wait for a run that params::start began, check its log and return the wanted figures
proc ::params::finish {job wanted} {
    set name [dict get $job name]
    set log [dict get $job log]
    set status [catch {close [dict get $job pipe]} message]
    puts [format "run %s: %.1f s" $name [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "params: ngspice stopped on $name ($message); see $log"
    }
    set bad [params::failures $output]
    if {[llength $bad]} {
        error "params: $name failed: [lindex $bad 0]; see $log"
    }
    return [params::figures $output $wanted]
}

# Derivations, each of one bench's figures

proc ::params::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "params: $name = '$value' is no number"
    }
    return $value
}

# A figure whose bench prints 1000 when it could not measure it
proc ::params::measured {name value} {
    if {[params::number $name $value] == 1000} {
        error "params: $name reads 1000, its bench's sentinel"
    }
    return $value
}

proc ::params::rc1_factor {rc_err_pct} {
    params::measured rc_err_pct $rc_err_pct
    return [expr {1.0 + $rc_err_pct / 100.0}]
}

# R12*C2 over nominal from x2's two slopes, first under +vstep on x1 and then under -vstep
proc ::params::rc2_factor {table vstep nominal first second} {
    set times [dict get $table time]
    set x2 [measure::difference [dict get $table x2p] [dict get $table x2n]]
    set rising [measure::slope $times $x2 {*}$first]
    set falling [measure::slope $times $x2 {*}$second]
    if {$rising * $falling >= 0} {
        error "params: x2 slopes $rising and $falling V/s do not change sign with the step"
    }
    return [expr {2.0 * $vstep / abs($falling - $rising) / $nominal}]
}

# Rfb1/Rin against 65/64 from Kirchhoff at both virtual grounds, whose legs of 2 Rfb1
# come from fbn and fbpb (vgp) and from fbp and fbnb (vgn)
proc ::params::gain_error {voltages} {
    variable gain
    foreach name {inp_v inn_v fbp_v fbn_v fbpb_v fbnb_v vgp_v vgn_v} {
        if {![dict exists $voltages $name]} {
            error "params: no $name for the ratio"
        }
        set [string range $name 0 end-2] [params::number $name [dict get $voltages $name]]
    }
    set legs [expr {($fbn + $fbpb - 2.0 * $vgp) - ($fbp + $fbnb - 2.0 * $vgn)}]
    set input [expr {($inp - $vgp) - ($inn - $vgn)}]
    if {abs($input) < 1e-3} {
        error "params: the input carries no current ($input V across Rin)"
    }
    set ratio [expr {-$legs / (2.0 * $input)}]
    if {$ratio <= 0} {
        error "params: Rfb1/Rin comes out at $ratio"
    }
    return [expr {$ratio / $gain - 1.0}]
}

# Thresholds at x2 in volts, ascending: the ladder's taps (tap1 .. tap8) as the eight
# comparators take them, plus the quantizer's systematic offset. Each strobe kicks the taps, so
# the thresholds move out in proportion to their nominal place (-7u .. 7u): we measure the
# outer comparator and scale its offset to the others.
proc ::params::thresholds {taps offset_outer_mv} {
    set differences {}
    foreach {positive negative} {1 8 2 7 3 6 4 5 5 4 6 3 7 2 8 1} {
        foreach index [list $positive $negative] {
            if {![dict exists $taps tap$index]} {
                error "params: no tap$index from the ladder"
            }
            params::number tap$index [dict get $taps tap$index]
        }
        lappend differences [expr {[dict get $taps tap$positive] - [dict get $taps tap$negative]}]
    }
    params::measured offset_outer_mv $offset_outer_mv
    set result {}
    foreach difference $differences place {-7 -5 -3 -1 1 3 5 7} {
        lappend result [expr {$difference + 1e-3 * $offset_outer_mv * $place / 7.0}]
    }
    foreach lower [lrange $result 0 end-1] upper [lrange $result 1 end] {
        if {$upper <= $lower} {
            error "params: thresholds $result do not ascend"
        }
    }
    return $result
}

# Threshold after a high decision less the one after a low decision, in volts
proc ::params::hysteresis {hysteresis_mv} {
    return [expr {1e-3 * [params::measured hysteresis_mv $hysteresis_mv]}]
}

proc ::params::ron {ron_p ron_n} {
    foreach {name value} [list ron_p_ohm $ron_p ron_n_ohm $ron_n] {
        if {[params::number $name $value] <= 0} {
            error "params: $name = $value"
        }
    }
    return [expr {($ron_p + $ron_n) / 2.0}]
}

# White density from the noise bench's total over 20 Hz to 20 kHz
proc ::params::noise_nv {in_uvrms} {
    variable band_hz
    if {[params::measured in_uvrms $in_uvrms] <= 0} {
        error "params: the noise bench reads $in_uvrms uVrms"
    }
    return [expr {1e3 * $in_uvrms / sqrt($band_hz)}]
}

# The loop-gain and gain-sweep figures of an ota bench; -1 is their sentinel
proc ::params::ota {figures} {
    foreach name {ugb_mhz a0_db swing_v} {
        if {[dict get $figures $name] <= 0} {
            error "params: the ota bench reads $name = [dict get $figures $name]"
        }
    }
    return $figures
}

# The parameter dict at the corner that signoff runs
proc ::params::extract {} {
    variable vref
    variable int2_rc
    variable int2_step
    set result [dict create vref_v $vref]

    # RC of int1 after the SAR, then int2 at the same code
    params::run tune tune {}
    set tune [measure::tune_run [params::folder tune]]
    dict set result rc1_factor [params::rc1_factor [dict get $tune rc_err_pct]]
    set code [expr {int([dict get $tune trim_code])}]
    params::run int2_rc int2_rc {} [list {^\.param code=4$} ".param code=$code"]
    set table [measure::read_table [file join [params::folder int2_rc] int2_rc.dat] {x2p x2n}]
    dict set result rc2_factor [params::rc2_factor $table $int2_step $int2_rc {0.7e-6 1.5e-6} {1.7e-6 2.5e-6}]

    dict set result gain_error [params::gain_error [params::run int1_ratio int1_ratio {inp_v inn_v fbp_v fbn_v fbpb_v fbnb_v vgp_v vgn_v}]]

    foreach block {1 2} {
        set ota [params::ota [params::run ota$block ota$block {ugb_mhz a0_db swing_v}]]
        dict set result ota${block}_a0_db [dict get $ota a0_db]
        dict set result ota${block}_ugb_mhz [dict get $ota ugb_mhz]
        dict set result swing${block}_v [dict get $ota swing_v]
    }

    # thresholds: the ladder's taps and the outer comparator inside the quantizer
    set taps [params::run ladder ladder {tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8}]
    set outer [params::run thresholds thresholds {offset_th7_mv hysteresis_th7_mv} {
        {^set after_high = \( 7 6 5 4 3 2 1 0 \)$} "set after_high = ( 7 )"
        {^set after_low = \( 0 1 2 3 4 5 6 7 \)$} "set after_low = ( 7 )"
    }]
    foreach value [params::thresholds $taps [dict get $outer offset_th7_mv]] index {0 1 2 3 4 5 6 7} {
        dict set result th${index}_v $value
    }
    dict set result hyst_v [params::hysteresis [dict get $outer hysteresis_th7_mv]]

    set driver [params::run drv drv {ron_p_ohm ron_n_ohm chain_rise_ns chain_fall_ns}]
    dict set result ron_ohm [params::ron [dict get $driver ron_p_ohm] [dict get $driver ron_n_ohm]]
    dict set result rise_ns [params::number chain_rise_ns [dict get $driver chain_rise_ns]]
    dict set result fall_ns [params::number chain_fall_ns [dict get $driver chain_fall_ns]]

    dict set result noise_nv [params::noise_nv [dict get [params::run noise noise {in_uvrms}] in_uvrms]]
    return [params::ordered $result]
}

# The dict in the contract's order; a key missing or extra is an error
proc ::params::ordered {values} {
    variable keys
    set result [dict create]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "params: no $key"
        }
        dict set result $key [params::number $key [dict get $values $key]]
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            error "params: $key is no key of the model"
        }
    }
    return $result
}

# The parameter dict as the model reads it, one key and value a line
proc ::params::write {parameters path} {
    set handle [open $path w]
    dict for {key value} $parameters {
        puts $handle "$key $value"
    }
    close $handle
}

# Signed DC transfer error of the whole macro on transistors at one input, from the dc
# bench's deck and window as scripts/dc.tcl takes them: transfer_pct in % FS and offset_mv
# The transistors' transfer at -1, 0 and +1 V from one run of the dc_steps deck, whose
# 8 us windows start at 6, 15 and 24 us: {vin {transfer_pct offset_mv}}
proc ::params::step_transfers {folder} {
    set result [dict create]
    foreach vin {-1.0 0.0 1.0} from {6e-6 15e-6 24e-6} {
        set figures [measure::dc_run $folder $from]
        set table [measure::read_table [file join $folder dc.dat] {outp outn vref x1p x1n x2p x2n power vinref rst33 avdd trim33_2 trim33_1 trim33_0}]
        set applied [measure::average [dict get $table time] [dict get $table vinref] $from [expr {$from + 8e-6}]]
        if {abs($applied - $vin) > 1e-6} {
            error [format "params: the dc_steps window from %.1f us holds %.4g V, not %s V" [expr {$from * 1e6}] $applied $vin]
        }
        set offset [dict get $figures offset_mv]
        dict set result $vin [dict create transfer_pct [params::signed_transfer $offset] offset_mv $offset]
    }
    return $result
}

# dc.tcl's transfer_pct with its sign: the corrected input less the true one, in % FS
proc ::params::signed_transfer {offset_mv} {
    return [expr {0.1 * [params::number offset_mv $offset_mv] / $::measure::full_scale}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {params::extract} parameters]} {
        puts stderr $parameters
        exit 1
    }
    dict for {key value} $parameters {
        puts [format "%s = %.6g" $key $value]
    }
}
