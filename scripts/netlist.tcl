# Netlist one xschem leaf cell as a .subckt for the SPICE levels above
# usage: tclsh scripts/netlist.tcl xschem/CELL.sch build/netlist/CELL.spice

lassign $argv schematic target
if {$target eq "" || ![file readable $schematic]} {
    puts stderr "netlist.tcl: usage: netlist.tcl SCHEMATIC TARGET (schematic '$schematic' not readable)"
    exit 2
}
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set env(PDK) ihp-sg13g2
set cell [file rootname [file tail $schematic]]

# xschem exits 1 with no netlist where HOME has no .xschem folder
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set folder [file normalize [file dirname $target]]
file mkdir $folder
set work [file join $folder .xschem_$cell]
file delete -force $work
file mkdir $work
set library [file normalize [file dirname $schematic]]
if {[catch {
    exec xschem --rcfile $rc -n -s -q -x -o $work \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$library" \
        [file normalize $schematic] 2>@1
} message]} {
    puts stderr "netlist.tcl: xschem failed on $schematic: $message"
    exit 1
}
set produced [file join $work $cell.spice]
if {![file exists $produced]} {
    puts stderr "netlist.tcl: xschem wrote no netlist for $cell"
    exit 1
}

# the top cell's .subckt lines come commented out; restore them
set handle [open $produced]
set text [read $handle]
close $handle
if {![regsub -line {^\*\*\.subckt } $text {.subckt } text] || ![regsub -line {^\*\*\.ends} $text {.ends} text]} {
    puts stderr "netlist.tcl: $cell has no ports, so it is no subcircuit"
    exit 1
}
regsub -all -line {^\*\+} $text {+} text
set handle [open $target w]
puts -nonewline $handle $text
close $handle
file delete -force $work
