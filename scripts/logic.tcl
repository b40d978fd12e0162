# RTL testbenches and reset test of krimo_pwm in Icarus
# usage: tclsh scripts/logic.tcl (prints failures and reset_unknowns; exit 2 when a run cannot be made)

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build logic tests]
set source [file join $root rtl krimo_pwm.sv]

if {[llength $argv]} {
    puts stderr "logic.tcl: takes no arguments"
    exit 2
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic.tcl: $tool not found"
        exit 2
    }
}
file mkdir $work

# the real-number model around the logic, compiled before it
set model_sources [lmap file {krimo_int_model krimo_quant_model krimo_drv_model krimo_model} {
    file join $root model $file.sv
}]

# Run one testbench and return the value of its figure line, or stop the script.
proc run_bench {name bench figure {sources {}}} {
    global root work source
    set image [file join $work $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image [file join $root $bench] {*}$sources $source 2>@1} message]} {
        puts stderr "logic.tcl: iverilog failed on $bench: $message"
        exit 2
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts stderr "logic.tcl: vvp failed on $bench: $output"
        exit 2
    }
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        puts stderr "logic.tcl: $bench printed no single '$figure = N' line"
        exit 2
    }
    return [lindex $values 1]
}

# failures of the RTL testbench and of the bench around the model, added
set failures [run_bench tb_krimo_pwm tests/logic/tb_krimo_pwm.sv failures]
incr failures [run_bench tb_krimo_model tests/logic/tb_krimo_model.sv failures $model_sources]
set unknowns [run_bench tb_krimo_pwm_reset tests/logic/tb_krimo_pwm_reset.sv reset_unknowns]
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
