# Timing of the routed logic at one corner, in openroad (run by scripts/flow.tcl)

source [file join [file dirname [file normalize [info script]]] flow_parse.tcl]

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_WORK} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "flow_sta.tcl: $name is not set"
    }
}
set work $::env(FLOW_WORK)

foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# parasitics on every net
# Only a driver without a net (the tree's dummy loads) may go unannotated.
report_parasitic_annotation -report_unannotated > $work/annotation.rpt
set handle [open $work/annotation.rpt]
set annotation [read $handle]
close $handle
set unannotated 0
foreach pin [unannotated_drivers $annotation] {
    set object [get_pins -quiet $pin]
    if {![llength $object]} {
        set object [get_ports -quiet $pin]
    }
    if {![llength $object]} {
        error "flow_sta.tcl: annotation report names $pin, which is neither pin nor port"
    }
    set nets [lsearch -all -inline -not -exact [get_nets -quiet -of_objects $object] NULL]
    if {[llength $nets]} {
        puts "unannotated driver: $pin"
        incr unannotated
    }
}
puts "unannotated_drivers = $unannotated"

# constraints
# The port delays count from the mean clock arrival of the built tree.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

check_setup -verbose > $work/check_setup.rpt

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_delay -min_delay -recovery -removal -digits 4 > $work/check_types.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $work/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $work/hold.rpt
