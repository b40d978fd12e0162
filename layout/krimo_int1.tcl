# krimo_int1 layout: kit device generators placed and wired by explicit boxes

set top krimo_int1
drc off
units microns
cellname create $top
load $top

# geometry helpers

proc f {v} {
    format %.3f [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

proc hbar {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vbar {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# one cut between metal n and n+1 (1 to 4), metals surrounding it by 0.05
proc via {level x y} {
    set lower m$level
    set upper m[expr {$level + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# cuts from metal `from` up to metal `to` at one point
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# instances: the child's origin goes to (x, y), unrotated
proc place {name cell x y} {
    global origin master
    select clear
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $cell child 0 0
    identify $name
    set origin($name) [list $x $y]
    set master($name) $cell
    return $name
}

# a label of the instance's cell, in the top cell's coordinates
proc pin {name label} {
    global origin master top
    load $master($name)
    findlabel $label
    lassign [box values] x y
    load $top
    lassign $origin($name) ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

proc makecell {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args]
}

# kit guard ring centred at (x, y), contact centre lines w by h apart
proc ring {kind x y w h} {
    set rules [dict merge $sg13g2::ruleset {full_metal 1 diff_width 0.5}]
    if {$kind eq "ntap"} {
        dict set rules plus_diff_type hvnsd
        dict set rules plus_contact_type hvnsc
        dict set rules sub_type nwell
        dict set rules guard_sub_type nwell
        dict set rules sub_surround 0.62
        dict set rules guard_sub_surround 0.62
    } else {
        dict set rules plus_diff_type hvpsd
        dict set rules plus_contact_type hvpsc
        dict set rules sub_type psub
        dict set rules guard_sub_type psub
    }
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    sg13g2::guard_ring $w $h $rules
}

# a straight tap strip of the ring's kind, contact centre line from x1 to x2
proc tapstrip {kind y x1 x2} {
    if {$kind eq "ntap"} {
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    rect $diff [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.6}] [expr {$y - 0.08}] [expr {$x2 - 0.6}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# input pair: ABBA over BAAB, 25 um fingers, a dummy at each row end

set paircell [makecell sg13_hv_pmos w 25 l 1.2 nf 4 guard 0 conn_gates 1 viagate 0]
set pairdummy [makecell sg13_hv_pmos w 25 l 1.2 nf 2 guard 0 conn_gates 1 viagate 0]

set qx 114.0
set qy 100.0
set rowy [list [expr {$qy + 15.5}] [expr {$qy - 15.5}]]
set segx {-11.1 -3.7 3.7 11.1}
set order {{A B B A} {B A A B}}
set net(A) s1n
set net(B) s1p
set gatenet(A) vgp
set gatenet(B) vgn

foreach yc $rowy pattern $order row {1 2} {
    set side [expr {$row == 1 ? 1 : -1}]
    set bary(s1n) [expr {$yc + 6}]
    set bary(tail) $yc
    set bary(s1p) [expr {$yc - 6}]
    set liney(vgp) [expr {$yc + $side * 14.5}]
    set liney(vgn) [expr {$yc + $side * 15.7}]

    foreach key {s1n tail s1p} {
        hbar m3 $bary($key) [expr {$qx - 27}] [expr {$qx + 27}] 0.4
    }
    foreach key {vgp vgn} {
        hbar m3 $liney($key) [expr {$qx - 25}] [expr {$qx + 25}] 0.4
    }

    foreach dx $segx letter $pattern index {1 2 3 4} {
        set x [expr {$qx + $dx}]
        place q${row}$index $paircell $x $yc
        foreach k {0 1 2 3 4} {
            set cx [expr {$x - 3.16 + 1.58 * $k}]
            set key [expr {$k % 2 ? "tail" : $net($letter)}]
            via 2 $cx $bary($key)
        }
        # gate strip of the outer side up to its line
        set sy [expr {$yc + $side * 12.72}]
        set gx [expr {$x + 0.79}]
        set py [expr {$yc + $side * 13.3}]
        vbar m1 $gx $sy $py 0.3
        via 1 $gx $py
        vbar m2 $gx $py $liney($gatenet($letter)) 0.3
        via 2 $gx $liney($gatenet($letter))
    }

    foreach dx {-16.92 16.92} end {l r} {
        set x [expr {$qx + $dx}]
        place qd${row}$end $pairdummy $x $yc
        foreach k {0 1 2} {
            via 2 [expr {$x - 1.58 + 1.58 * $k}] $bary(tail)
        }
        # gate, drain and source tied, down to the middle tap strip
        set cx [expr {$x - 1.58}]
        vbar m1 $cx $yc [expr {$qy}] 0.3
        vbar m1 $cx $yc [expr {$yc + 12.8}] 0.3
        vbar m1 $cx $yc [expr {$yc - 12.8}] 0.3
    }
}
tapstrip ntap $qy [expr {$qx - 21}] [expr {$qx + 21}]
ring ntap $qx $qy 42 66

# C1 banks: cap_cmim units 38 um apart, P N N P columns inside a ring of dummies

set capcell [makecell cap_cmim w 34.45 l 34.45]
set pitch 38.0
set cx0 0.0
set cy0 300.0
proc unitx {column} {global cx0 pitch; expr {$cx0 + $pitch * ($column + 0.5)}}
proc unity {row} {global cy0 pitch; expr {$cy0 + $pitch * ($row + 0.5)}}

# columns 1 to 4 hold the banks, rows 1 to 9 from the bottom
set bank(1) {vgp cb2p vgp cb1p vgp cb1p vgp cb2p vgp}
set bank(2) {vgn cb2n vgn dummy vgn cb0n vgn cb2n vgn}
set bank(3) {vgn cb2n vgn cb1n vgn cb1n vgn cb2n vgn}
set bank(4) {vgp cb2p vgp cb0p vgp dummy vgp cb2p vgp}
set plate(1) cp
set plate(2) cn
set plate(3) cn
set plate(4) cp

# top plate lines on TopMetal2 over each column
set lines(1) {vgp -4 cb2p 0 cb1p 4}
set lines(2) {vss -6 cb0n -2 cb2n 2 vgn 6}
set lines(3) {cb1n -4 cb2n 0 vgn 4}
set lines(4) {vgp -6 cb2p -2 cb0p 2 vss 6}

for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 11} {incr row} {
        place c${column}_$row $capcell [unitx $column] [unity $row]
    }
}

# dummy ring: top plates joined on TopMetal1, bottom plates on Metal5
set ringunits {}
for {set column 0} {$column < 6} {incr column} {
    lappend ringunits [list $column 0] [list $column 10]
}
for {set row 1} {$row < 10} {incr row} {
    lappend ringunits [list 0 $row] [list 5 $row]
}
foreach unit $ringunits {
    lassign $unit column row
    set x [unitx $column]
    set y [unity $row]
    foreach {dc dr} {1 0 0 1} {
        set next [list [expr {$column + $dc}] [expr {$row + $dr}]]
        if {[lsearch -exact $ringunits $next] < 0} continue
        if {$dc} {
            rect m6 [expr {$x + 16}] [expr {$y - 5}] [expr {$x + $pitch - 16}] [expr {$y + 5}]
            rect m5 [expr {$x + 16}] [expr {$y - 5}] [expr {$x + $pitch - 16}] [expr {$y + 5}]
        } else {
            rect m6 [expr {$x - 5}] [expr {$y + 16}] [expr {$x + 5}] [expr {$y + $pitch - 16}]
            rect m5 [expr {$x - 5}] [expr {$y + 16}] [expr {$x + 5}] [expr {$y + $pitch - 16}]
        }
    }
}
# one TopVia1 ties the ring's plates together
set x [expr {[unitx 0] + $pitch / 2.0}]
set y [unity 0]
rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]

proc via6 {x y} {
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

foreach column {1 2 3 4} {
    set x [unitx $column]
    # lines run from the top bank unit down past the bottom dummy
    foreach {key dx} $lines($column) {
        set line($column,$key) [expr {$x + $dx}]
        vbar m7 [expr {$x + $dx}] [expr {$cy0 - 6}] [unity 9] 2.0
    }
    foreach key $bank($column) row {1 2 3 4 5 6 7 8 9} {
        set y [unity $row]
        if {$key eq "dummy"} {
            via6 $line($column,vss) $y
            # bottom plate tab shorted to the top plate
            set tx [expr {$x + 18.3}]
            rect m5 [expr {$x + 17.5}] [expr {$y - 0.6}] [expr {$x + 18.7}] [expr {$y + 0.6}]
            rect m6 [expr {$x + 16.5}] [expr {$y - 0.82}] [expr {$x + 18.93}] [expr {$y + 0.82}]
            rect via5 [expr {$tx - 0.31}] [expr {$y - 0.31}] [expr {$tx + 0.31}] [expr {$y + 0.31}]
        } else {
            via6 $line($column,$key) $y
        }
    }
    if {[info exists line($column,vss)]} {
        via6 $line($column,vss) [unity 0]
    }
    # bottom plates: Metal5 between neighbours, Metal4 under a dummy
    for {set row 1} {$row < 9} {incr row} {
        set here [lindex $bank($column) [expr {$row - 1}]]
        set next [lindex $bank($column) $row]
        set y [unity $row]
        if {$here ne "dummy" && $next ne "dummy"} {
            rect m5 [expr {$x - 5}] [expr {$y + 16}] [expr {$x + 5}] [expr {$y + $pitch - 16}]
        } elseif {$next eq "dummy"} {
            set y2 [expr {$y + 2 * $pitch}]
            vbar m4 [expr {$x - 12}] [expr {$y + 13.5}] [expr {$y2 - 13.5}] 2.0
            foreach dy {14 15} {
                foreach dx {-12.4 -11.6} {
                    rect via4 [expr {$x + $dx - 0.1}] [expr {$y + $dy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y + $dy + 0.1}]
                    rect via4 [expr {$x + $dx - 0.1}] [expr {$y2 - $dy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y2 - $dy + 0.1}]
                }
            }
        }
    }
    # bottom plate of the first bank unit down to the fan-in below
    set y [unity 1]
    vbar m4 $x [expr {$cy0 - 14}] [expr {$y - 13}] 2.0
    foreach dy {14 15} {
        foreach dx {-0.4 0.4} {
            rect via4 [expr {$x + $dx - 0.1}] [expr {$y - $dy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y - $dy + 0.1}]
        }
    }
}

save $top
gds write krimo_int1.gds
quit -noprompt
