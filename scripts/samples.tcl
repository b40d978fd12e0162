# Figures of every run of one bench, a row per run, from the logs signoff left
# usage: tclsh scripts/samples.tcl FOLDER FIGURE... (FOLDER holds one folder per run)

lassign $argv folder
set names [lrange $argv 1 end]
if {![file isdirectory $folder] || ![llength $names]} {
    puts stderr "samples.tcl: usage: samples.tcl FOLDER FIGURE... ('$folder' is no folder)"
    exit 2
}

puts "| run | [join $names { | }] |"
puts "|---[string repeat |--- [llength $names]]|"
set runs [lsort -dictionary [glob -nocomplain -type d -directory $folder *]]
if {![llength $runs]} {
    puts stderr "samples.tcl: no runs in $folder"
    exit 1
}
set missing 0
foreach run $runs {
    set text ""
    foreach log {run.log post.log} {
        set path [file join $run $log]
        if {[file readable $path]} {
            set handle [open $path]
            append text [read $handle] \n
            close $handle
        }
    }
    set row {}
    foreach name $names {
        if {[regexp -line "^$name = (\\S+)\$" $text -> value]} {
            lappend row $value
        } else {
            lappend row "none"
            incr missing
        }
    }
    puts "| [file tail $run] | [join $row { | }] |"
}
exit [expr {$missing > 0}]
