# Figures of the real-number model at one parameter file
# usage: tclsh scripts/model_figures.tcl PARAMETERS FOLDER

source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "model_figures.tcl: give the parameter file and the output folder"
    exit 2
}
lassign $argv path folder
set figures [model::figures [model::read_params $path] $folder]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
