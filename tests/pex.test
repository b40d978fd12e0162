# Tests of the finger folding of extracted netlists

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pex_merge.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test fold-both-orientations {two fingers fold into one, areas summed as seen from the first} -body {
    set merged [pex::merge [read_case pex_fingers.spice]]
    device $merged X1
} -result {X1 a g b vss sg13_hv_nmos w=1e-05 l=4.5e-07 ng=2 ad=2e-12 as=5e-12 pd=8e-06 ps=1.4e-05 pre_layout=0}

test fold-other-gate {a finger on another gate stays apart} -body {
    set merged [pex::merge [read_case pex_fingers.spice]]
    list [device $merged X2] [lrange [device $merged X3] 0 8]
} -result {{} {X3 a h b vss sg13_hv_nmos w=5e-06 l=4.5e-07 ng=1}}

test fold-dummy {a transistor with every terminal on one net is left out} -body {
    device [pex::merge [read_case pex_fingers.spice]] X4
} -result {}

test fold-passives {resistors and continuation lines pass unchanged} -body {
    device [pex::merge [read_case pex_fingers.spice]] X5
} -result {X5 a b vss rppd l=9.37u  w=1u}

test passive-dummies {a MIM capacitor or resistor with both ends on one net is left out, others stay} -body {
    set merged [pex::merge [read_case pex_fingers.spice]]
    list [device $merged X6] [device $merged X7] [device $merged X8]
} -result {{} {} {X8 a vss cap_cmim l=34.45u w=34.45u}}

test wiring-capacitors {a small coupling goes to ground on both nets, a large one stays, one to ground a net} -body {
    set merged [pex::merge [read_case pex_fingers.spice]]
    list [device $merged Cg1] [device $merged Cg2] [device $merged Cg3] [device $merged C4] \
        [llength [regexp -all -inline -line {^C} $merged]] [lindex [split [string trim $merged] \n] end]
} -result {{Cg1 a vss 2e-15} {Cg2 b vss 1.5e-15} {Cg3 g vss 2.5e-16} {C4 a b 2f} 4 {.ends cell}}

test fold-garbled {a garbled width fails} -body {
    pex::merge [read_case pex_garbled.spice]
} -returnCodes error -match glob -result {*'5x' is no number*}

test number-suffixes {scale suffixes read as SPICE reads them} -body {
    lmap value {2.5u 3meg 1e-6 0.27229n 4.5F} {format %.6g [pex::number $value]}
} -result {2.5e-06 3e+06 1e-06 2.7229e-10 4.5e-15}

cleanupTests
