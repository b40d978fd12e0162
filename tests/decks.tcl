# Runs an ngspice deck of tests/cases and collects what it prints

set cases [file join [file dirname [file normalize [info script]]] cases]

# Figures that a deck in tests/cases prints as 'name = number', and ngspice's error lines
proc run_deck {deck} {
    set folder [pwd]
    cd $::cases
    catch {exec ngspice -b $deck 2>@1} output
    cd $folder
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp {^Error|no such vector|not found} $line]} {
            dict lappend figures errors $line
        }
    }
    return $figures
}

