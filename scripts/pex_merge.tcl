# Reduce an extracted netlist for the whole-macro transient
# usage: tclsh scripts/pex_merge.tcl EXTRACTED.spice MERGED.spice
#
# Magic writes every finger as a transistor of its own and some 1500 wiring
# capacitors, which together made the whole-macro transient half as slow again.
# Fingers that share gate, bulk, model, length and finger width and join the
# same two diffusion nets become one transistor with ng fingers, the summed
# width and the summed junction areas and perimeters, as the schematic gives
# it. Transistors with drain, gate and source on one net, and resistors and
# MIM capacitors with both ends on one net, are dummies and are left out. A coupling capacitor under 1 fF goes to ground at both of its nets,
# and each net keeps one capacitor to ground, so every net keeps its load.
# Devices other than transistors pass unchanged.

namespace eval ::pex {
    variable transistors {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 a 1e-18}
    variable ground vss
    variable coupling_floor 1e-15
}

# SPICE number with an optional scale suffix
proc ::pex::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkga])?$} $text -> value suffix]} {
        error "pex: '$text' is no number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# Logical lines of a netlist, with continuation lines joined
proc ::pex::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $result]} {
                error "pex: the netlist starts with a continuation line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# One transistor line as a dict, or "" for any other line
proc ::pex::transistor {line} {
    variable transistors
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} {
        return ""
    }
    set model [lindex $words 5]
    if {$model ni $transistors} {
        return ""
    }
    set device [dict create name [lindex $words 0] d [lindex $words 1] g [lindex $words 2] \
        s [lindex $words 3] b [lindex $words 4] model $model]
    set parameters [dict create ng 1 m 1 ad 0 as 0 pd 0 ps 0]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "pex: '$word' in '$line' is no parameter"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "pex: transistor [dict get $device name] has no $key"
        }
    }
    if {[pex::number [dict get $parameters m]] != 1} {
        error "pex: transistor [dict get $device name] has m, which the extraction never writes"
    }
    foreach key {w l ng ad as pd ps} {
        dict set device $key [pex::number [dict get $parameters $key]]
    }
    dict set device extra {}
    dict for {key value} $parameters {
        if {$key ni {w l ng m ad as pd ps}} {
            dict lappend device extra "$key=$value"
        }
    }
    return $device
}

# A wiring capacitor line as {name net net farads}, or "" for any other line
proc ::pex::capacitor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase c* [lindex $words 0]] || [llength $words] != 4} {
        return ""
    }
    return [list [lindex $words 0] [lindex $words 1] [lindex $words 2] [pex::number [lindex $words 3]]]
}

proc ::pex::merge {text} {
    variable ground
    variable coupling_floor
    set groups [dict create]
    set grounded [dict create]
    set output {}
    foreach line [pex::lines $text] {
        set capacitor [pex::capacitor $line]
        if {$capacitor ne ""} {
            lassign $capacitor name first second farads
            if {$first eq $second} {
                continue
            }
            if {$first ne $ground && $second ne $ground && $farads >= $coupling_floor} {
                lappend output [list line $line]
                continue
            }
            foreach net [list $first $second] {
                if {$net eq $ground} {
                    continue
                }
                if {![dict exists $grounded $net]} {
                    lappend output [list ground $net]
                    dict set grounded $net 0.0
                }
                dict set grounded $net [expr {[dict get $grounded $net] + $farads}]
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set ends $line
            continue
        }

        set device [pex::transistor $line]
        if {$device eq ""} {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 4
                && [lindex $words 1] eq [lindex $words 2]
                && [lsearch -regexp [lrange $words 3 4] {^(rppd|rhigh|rsil|cap_cmim)$}] >= 0} {
                continue
            }
            lappend output [list line $line]
            continue
        }
        dict with device {}
        if {$d eq $g && $g eq $s} {
            continue
        }
        set finger [expr {$w / $ng}]
        set pair [lsort [list $d $s]]
        set key [list $model $g $b $pair [format %.6g $l] [format %.6g $finger] $extra]
        if {![dict exists $groups $key]} {
            dict set groups $key $device
            lappend output [list group $key]
            continue
        }
        set first [dict get $groups $key]
        if {$d ne [dict get $first d]} {
            lassign [list $as $ad $ps $pd] ad as pd ps
        }
        foreach name {w ng ad as pd ps} {
            dict set first $name [expr {[dict get $first $name] + [set $name]}]
        }
        dict set groups $key $first
    }

    set result {}
    set count 0
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        if {$kind eq "ground"} {
            lappend result [format "Cg%d %s %s %.6g" [incr count] $value $ground [dict get $grounded $value]]
            continue
        }
        set device [dict get $groups $value]
        dict with device {}
        lappend result [join [concat [list $name $d $g $s $b $model] \
            [list [format w=%.6g $w] [format l=%.6g $l] [format ng=%d [expr {round($ng)}]] \
                [format ad=%.6g $ad] [format as=%.6g $as] [format pd=%.6g $pd] [format ps=%.6g $ps]] \
            $extra]]
    }
    if {[info exists ends]} {
        lappend result $ends
    }
    return [join $result \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target
    if {[llength $argv] != 2 || ![file readable $source]} {
        puts stderr "pex_merge.tcl: usage: pex_merge.tcl EXTRACTED MERGED ('$source' not readable)"
        exit 2
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt } $text]} {
        puts stderr "pex_merge.tcl: $source holds no subcircuit"
        exit 1
    }
    if {[catch {pex::merge $text} merged]} {
        puts stderr "pex_merge.tcl: $merged"
        exit 1
    }
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts $handle "* fingers folded by scripts/pex_merge.tcl from $source"
    puts -nonewline $handle $merged
    close $handle
}
