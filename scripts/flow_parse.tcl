# Readers of the OpenROAD flow's logs and reports; each fails rather than guess

proc flow_number {text} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text] || [string match -nocase *nan* $text]} {
        error "not a number: '$text'"
    }
    return $text
}

# The worst of every 'worst slack max|min X' line that report_worst_slack printed.
proc worst_slack {text side} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" $text] {
        lappend values [flow_number $value]
    }
    if {![llength $values]} {
        error "no 'worst slack $side' line"
    }
    return [tcl::mathfunc::min {*}$values]
}

# The worse of setup and hold at one corner.
proc corner_slack {text} {
    return [expr {min([worst_slack $text max], [worst_slack $text min])}]
}

# DRT's count after its last iteration, checked against the entries of its DRC report.
proc route_violations {log report} {
    if {![regexp {DRT-0198\] Complete detail routing} $log]} {
        error "detailed routing did not complete"
    }
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} $log]
    if {![llength $counts]} {
        error "no violation count from detailed routing"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count]} {
        error "violation count is not an integer: '$count'"
    }
    set entries [regexp -all -line {^\s*violation type:} $report]
    if {$entries != $count} {
        error "detailed routing counted $count violations and its report lists $entries"
    }
    return $count
}

# Nets over the antenna rule in the last check_antennas of the log.
proc antenna_violations {log} {
    set counts [regexp -all -inline -line {ANT-0002\] Found (\S+) net violations\.\s*$} $log]
    if {![llength $counts]} {
        error "no antenna check in the log"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count]} {
        error "antenna count is not an integer: '$count'"
    }
    return $count
}

# Total power of one corner's table under the last report_power heading of the
# flow's final report, in mW. Timing paths there carry 'Corner:' lines too.
proc total_power_mw {report corner} {
    set headings [regexp -all -inline -indices -line {^\S.*report_power\s*$} $report]
    if {![llength $headings]} {
        error "no report_power section"
    }
    set section [string range $report [lindex $headings end 1] end]
    set start [string first "Corner: $corner\n" $section]
    if {$start < 0} {
        error "no report_power for corner $corner"
    }
    set table [string range $section $start end]
    set next [string first "Corner: " $table 1]
    if {$next > 0} {
        set table [string range $table 0 [expr {$next - 1}]]
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $table -> internal switching leakage total]} {
        error "no Total row for corner $corner"
    }
    return [expr {[flow_number $total] * 1e3}]
}

# Driver pins named by report_parasitic_annotation -report_unannotated, in both of
# its lists. A load line under a partially annotated driver is indented further.
proc unannotated_drivers {text} {
    set pins {}
    set sections 0
    set expected 0
    set listed 0
    foreach line [split $text \n] {
        if {[regexp {^Found (\d+) (partially )?unannotated drivers\.$} $line -> count]} {
            if {$listed != $expected} {
                error "annotation report lists $listed drivers where it counted $expected"
            }
            incr sections
            set expected $count
            set listed 0
        } elseif {[regexp {^ (\S+)$} $line -> pin]} {
            if {!$sections} {
                error "annotation report names a pin before its count"
            }
            lappend pins $pin
            incr listed
        } elseif {[regexp {^  \S+$} $line] || [string trim $line] eq ""} {
            continue
        } elseif {$sections} {
            error "unread line in the annotation report: '$line'"
        }
    }
    if {$sections != 2 || $listed != $expected} {
        error "annotation report is incomplete"
    }
    return $pins
}

# Lines that check_setup printed; a clean design prints none.
proc setup_problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

# The value of a 'name = number' line, which must appear exactly once.
proc figure_line {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "no single '$name = N' line"
    }
    return [flow_number [lindex $values 1]]
}

# The files of one variable as the flow's print-NAME target showed it.
proc make_variable {text name} {
    set values [regexp -all -inline -line "^$name: (.*)\$" $text]
    if {[llength $values] != 2} {
        error "no single '$name:' line"
    }
    set files [string trim [lindex $values 1]]
    if {$files eq ""} {
        error "$name is empty"
    }
    return $files
}
