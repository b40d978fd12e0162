# Command bench of the logic's layout: the stock flow, then violations, slack at slow and fast, power
# usage: tclsh scripts/flow.tcl (exit 1 when a step fails or a figure cannot be read)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_parse.tcl]

set build [file join $root build flow]
set results [file join $build results ihp-sg13g2 krimo_pwm base]
set reports [file join $build reports ihp-sg13g2 krimo_pwm base]
set logs [file join $build logs ihp-sg13g2 krimo_pwm base]

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing [file tail $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[llength $argv]} {
    fail "takes no arguments"
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set to the OpenROAD flow"
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# stock flow
set start [clock seconds]
if {[catch {exec make -C $root flow >& [file join $root build flow.log]} message]} {
    fail "make flow failed, see build/flow.log: $message"
}
puts stderr "flow.tcl: make flow took [expr {[clock seconds] - $start}] s"

# routing violations
set route_log [read_text [file join $logs 5_2_route.log]]
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
read_text [file join $reports drt_antennas.log]
if {[catch {
    set drc [route_violations $route_log $drc_report]
    set antenna [antenna_violations $route_log]
} message]} {
    fail "5_2_route.log: $message"
}

# slack at each corner, one corner's Liberty at a time
# The Liberty comes from the flow's own configuration, and the SPEF is the flow's
# OpenRCX extraction of the routed design.
set flow_make [list make -s -C $env(FLOW_HOME) -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$build]
if {[catch {exec {*}$flow_make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} variables]} {
    fail "the flow's Liberty lists: $variables"
}
set liberty [dict create]
if {[catch {
    dict set liberty slow [make_variable $variables SLOW_LIB_FILES]
    dict set liberty fast [make_variable $variables FAST_LIB_FILES]
} message]} {
    fail "the flow's Liberty lists: $message"
}
set slack [dict create]
dict for {corner library} $liberty {
    set work [file join $build sta $corner]
    file delete -force $work
    file mkdir $work
    set env(FLOW_LIBERTY) $library
    set env(FLOW_ODB) [file join $results 6_final.odb]
    set env(FLOW_SPEF) [file join $results 6_final.spef]
    set env(FLOW_SDC) [file join $root flow krimo_pwm.sdc]
    set env(FLOW_WORK) $work
    foreach path [list $env(FLOW_ODB) $env(FLOW_SPEF)] {
        if {![file isfile $path]} {
            fail "missing [file tail $path]"
        }
    }
    set log [file join $work sta.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 \
            [file join $root scripts flow_sta.tcl] >& $log} message]} {
        fail "openroad at $corner failed, see [file join build flow sta $corner sta.log]"
    }
    set text [read_text $log]
    if {[catch {
        set unannotated [figure_line $text unannotated_drivers]
        set setup [worst_slack $text max]
        set hold [worst_slack $text min]
        dict set slack $corner [corner_slack $text]
    } message]} {
        fail "sta at $corner: $message"
    }
    if {$unannotated != 0} {
        fail "$unannotated drivers at $corner have no parasitics from the SPEF"
    }
    set problems [setup_problems [read_text [file join $work check_setup.rpt]]]
    if {[llength $problems]} {
        fail "check_setup at $corner: [join $problems {; }]"
    }
    puts stderr "flow.tcl: $corner setup [format %.3f $setup] ns, hold [format %.3f $hold] ns"
}

# power from the flow's final report
if {[catch {set power [total_power_mw [read_text [file join $reports 6_finish.rpt]] slow]} message]} {
    fail "6_finish.rpt: $message"
}

puts "violations = [expr {$drc + $antenna}]"
puts "slack_slow_ns = [format %.4f [dict get $slack slow]]"
puts "slack_fast_ns = [format %.4f [dict get $slack fast]]"
puts "power_mw = [format %.4f $power]"
