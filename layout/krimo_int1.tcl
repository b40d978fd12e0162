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
    # pads of the metals in between meet the minimum area
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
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
    global origin master top labelat
    set cell $master($name)
    if {![info exists labelat($cell,$label)]} {
        load $cell
        # the box must belong to this cell before findlabel can move it
        box values -999um -999um -999um -999um
        findlabel $label
        if {[lindex [box values] 0] == -999} {
            error "no label $label in $cell"
        }
        set labelat($cell,$label) [lrange [box values] 0 1]
        load $top
        box values 0 0 0 0
    }
    lassign $labelat($cell,$label) x y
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
    } elseif {$kind eq "ptap"} {
        dict set rules plus_diff_type psd
        dict set rules plus_contact_type psc
        dict set rules sub_type psub
        dict set rules guard_sub_type psub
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
# Every transistor is drawn without gate vias: on joined gates their Metal2
# comes 0.105 um from the source and drain Metal2.

set paircell [makecell sg13_hv_pmos w 25 l 1.2 nf 4 guard 0 conn_gates 1 viagate 0]
set pairdummy [makecell sg13_hv_pmos w 25 l 1.2 nf 2 guard 0 conn_gates 1 viagate 0]

set qx 114.0
set qy 130.0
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

# top plate lines on TopMetal2 over each column
set lines(1) {vgp -4 cb2p 0 cb1p 4}
set lines(2) {vss -6 cb0n -2 cb2n 2 vgn 6}
set lines(3) {cb1n -4 cb2n 0 vgn 4}
set lines(4) {vgp -6 cb2p -2 cb0p 2 vss 6}

# fan-in below the banks: a TopMetal1 bus for each top plate net
set busy(vgp) 282.0
set busy(cb2p) 278.4
set busy(cb1p) 274.8
set busy(cb0p) 271.2
set busy(vgn) 267.6
set busy(cb2n) 264.0
set busy(cb1n) 260.4
set busy(cb0n) 256.8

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
        if {$key eq "vss"} {
            vbar m7 [expr {$x + $dx}] [expr {[unity 0] - 1}] [unity 9] 2.0
        } else {
            vbar m7 [expr {$x + $dx}] [expr {$busy($key) - 1}] [unity 9] 2.0
        }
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

# Rin and feedback legs: one row of rppd units, interleaved and mirrored about
# the middle, two dummies at each end, channel tracks above and below

set units 100
set rescell [makecell rppd w 1 l 9.373 nx $units bar 0 guard 0 vias 0]
set rx 114.0
set ry 190.0
place res $rescell $rx $ry
for {set k 0} {$k < $units} {incr k} {
    set unitx($k) [lindex [pin res R1_$k] 0]
}
set headtop [lindex [pin res R1_0] 1]
set headbot [lindex [pin res R2_0] 1]

# groups: chain name, side (p runs right to left), series units, parallel units
set groups {rinp p 8 0 rinn n 8 0 lfbn p 16 4 lfbp n 16 4 lfbpb p 16 4 lfbnb n 16 4}
set half [expr {($units - 4) / 2}]
foreach {name side series parallel} $groups {
    set share($name) [expr {($series + $parallel) / 2.0 / $half}]
    set count($name) 0
}
for {set i 0} {$i < $half} {incr i} {
    set best ""
    foreach {name side series parallel} $groups {
        set lag [expr {$share($name) * ($i + 1) - $count($name)}]
        if {$best eq "" || $lag > $bestlag + 1e-9} {
            set best $name
            set bestlag $lag
        }
    }
    incr count($best)
    set owner([expr {2 + $i}]) $best
    set owner([expr {$units - 3 - $i}]) $best
}

# channel tracks on Metal2, one per group on each side of the row
set track 0
foreach {name side series parallel} $groups {
    set topy($name) [expr {$ry + 6.2 + 0.6 * $track}]
    set boty($name) [expr {$ry - 6.2 - 0.6 * $track}]
    incr track
}
set leftend [expr {$unitx(0) - 4.0}]
set blockright 228.0
array set exitx {lfbpb 26 lfbn 32 rinp 38 lfbnb 202 lfbp 196 rinn 190}
set rightend [expr {$unitx([expr {$units - 1}]) + 4.0}]

# a chain node: unit heads on one side joined by its track, stretched to x1 and x2
proc node {group side heads {x1 ""} {x2 ""}} {
    global unitx topy boty ry headtop headbot
    if {$side eq "top"} {
        set ty $topy($group)
        set hy $headtop
    } else {
        set ty $boty($group)
        set hy $headbot
    }
    set xs {}
    foreach k $heads {
        vbar m1 $unitx($k) $hy $ty 0.3
        via 1 $unitx($k) $ty
        lappend xs $unitx($k)
    }
    if {$x1 ne ""} {lappend xs $x1}
    if {$x2 ne ""} {lappend xs $x2}
    set xs [lsort -real $xs]
    hbar m2 $ty [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] 0.3
    return $ty
}

foreach {name side series parallel} $groups {
    set members {}
    for {set k 0} {$k < $units} {incr k} {
        if {[info exists owner($k)] && $owner($k) eq $name} {lappend members $k}
    }
    if {$side eq "p"} {
        set members [lreverse $members]
        set portx [expr {$blockright - 0.15}]
    } else {
        set portx 0.15
    }
    set endx $exitx($name)
    set chain [lrange $members 0 [expr {$series - 1}]]
    set quad [lrange $members $series end]
    set portend($name) [node $name top [lindex $chain 0] $portx]
    for {set i 1} {$i < $series} {incr i} {
        set sideof [expr {$i % 2 ? "bottom" : "top"}]
        node $name $sideof [lrange $chain [expr {$i - 1}] $i]
    }
    if {$parallel} {
        node $name top [concat [lindex $chain end] $quad]
        set switchend($name) [node $name bottom $quad $endx]
    } else {
        set switchend($name) [node $name top [lindex $chain end] $endx]
    }
}

# dummies: both heads to the guard ring
foreach k [list 0 1 [expr {$units - 2}] [expr {$units - 1}]] {
    vbar m1 $unitx($k) $headtop [expr {$ry + 11}] 0.3
    vbar m1 $unitx($k) $headbot [expr {$ry - 11}] 0.3
}
ring ptap $rx $ry [expr {$rightend - $leftend + 2}] 22

# fan-in: buses, then a stack down to Metal4 over each switch

proc via5 {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# switch columns: P side from the left, N side mirrored
array set switchx {mdfbpb 26 mdfbn 32 menp 38 mrdp 44 mrp 50 mt0p 56 mt1p 65 mt2p 72}
foreach key [array names switchx] {
    set mirror [string map {mdfbpb mdfbnb mdfbn mdfbp menp menn mrdp mrdn mrp mrn mt0p mt0n mt1p mt1n mt2p mt2n} $key]
    set switchx($mirror) [expr {$blockright - $switchx($key)}]
}
array set dropx [list vgp $switchx(mrdp) cb0p $switchx(mt0p) cb1p $switchx(mt1p) cb2p $switchx(mt2p) \
    vgn $switchx(mrdn) cb0n $switchx(mt0n) cb1n $switchx(mt1n) cb2n $switchx(mt2n)]

foreach key [array names busy] {
    set xs [list $dropx($key)]
    foreach column {1 2 3 4} {
        if {[info exists line($column,$key)]} {
            lappend xs $line($column,$key)
            via6 $line($column,$key) $busy($key)
        }
    }
    set xs [lsort -real $xs]
    hbar m6 $busy($key) [expr {[lindex $xs 0] - 0.82}] [expr {[lindex $xs end] + 0.82}] 1.64
    via5 $dropx($key) $busy($key)
    via 4 $dropx($key) $busy($key)
}

# bottom plates: cp and cn on Metal3 to the block edges
set cpy 287.0
set cny 290.0
hbar m3 $cpy 0.0 [expr {[unitx 4] + 1}] 1.0
hbar m3 $cny [expr {[unitx 2] - 1}] $blockright 1.0
foreach column {1 4} {
    via 3 [unitx $column] $cpy
}
foreach column {2 3} {
    via 3 [unitx $column] $cny
}
via 3 $switchx(mrp) $cpy
via 3 $switchx(mrn) $cny

# switches: one row of thick-oxide NMOS, sources on the virtual ground bar

set ys 224.0
set switchdev {
    mdfbpb 6.4 1 slfbpb avdd    mdfbn 6.4 1 slfbn avdd    menp 6.5 2 sinp en33
    mrdp 2 1 vgp rst33b         mrp 4 1 cp rst33          mt0p 5 1 cb0p trim0
    mt1p 5 2 cb1p trim1         mt2p 5 4 cb2p trim2
    mdfbnb 6.4 1 slfbnb avdd    mdfbp 6.4 1 slfbp avdd    menn 6.5 2 sinn en33
    mrdn 2 1 vgn rst33b         mrn 4 1 cn rst33          mt0n 5 1 cb0n trim0
    mt1n 5 2 cb1n trim1         mt2n 5 4 cb2n trim2
}
set gatelines {avdd en33 rst33b rst33 trim0 trim1 trim2}
set k 0
foreach key $gatelines {
    set gatey($key) [expr {$ys - 5.5 - 0.6 * $k}]
    incr k
}
set sourcey [expr {$ys + 0.45}]
set drainy [expr {$ys - 0.45}]
foreach {key w nf drain gate} $switchdev {
    set cell [makecell sg13_hv_nmos w $w l 0.45 nf $nf guard 0 conn_gates 1 viagate 0]
    set x $switchx($key)
    place $key $cell $x $ys
    set vg [expr {$x < 114 ? "vgp" : "vgn"}]
    set x0 [expr {$x - 0.415 * $nf}]
    set drains {}
    for {set c 0} {$c <= $nf} {incr c} {
        set cx [expr {$x0 + 0.83 * $c}]
        if {$c % 2 == 0 && $drain ne $vg} {
            via 2 $cx $drainy
            lappend drains $cx
        } else {
            via 2 $cx $sourcey
        }
    }
    if {[llength $drains]} {
        lappend drains $x
        set drains [lsort -real $drains]
        hbar m3 $drainy [expr {[lindex $drains 0] - 0.15}] [expr {[lindex $drains end] + 0.15}] 0.3
    }
    # bottom gate contact down to its line
    set gy [expr {$ys - $w / 2.0 - 0.22}]
    vbar m1 $x $gy $gatey($gate) 0.2
    via 1 $x $gatey($gate)
    switch -glob $drain {
        cb* - cp - cn {
            # up to the bank nets
            if {$drain eq "cp"} {
                set uy $cpy
            } elseif {$drain eq "cn"} {
                set uy $cny
            } else {
                set uy $busy($drain)
            }
            vbar m4 $x $drainy $uy 0.3
            via 3 $x $drainy
        }
    }
}
foreach {vg left right} [list vgp $switchx(mdfbpb) 90.0 vgn 138.0 $switchx(mdfbnb)] {
    hbar m3 $sourcey [expr {$left - 1}] [expr {$right + 1}] 0.3
}
foreach key {vgp vgn} {
    vbar m4 $dropx($key) $sourcey $busy($key) 0.3
    via 3 $dropx($key) $sourcey
}
foreach key $gatelines {
    hbar m2 $gatey($key) 0.0 $blockright 0.3
}
ring hvptap 114 [expr {$ys - 1.5}] 188 20

# reset inverter for the dummy reset switches
set mincell [makecell sg13_hv_nmos w 1 l 0.45 nf 1 guard 0 viagate 0]
set mipcell [makecell sg13_hv_pmos w 2 l 0.45 nf 1 guard 1 full_metal 0 gbc 0 gtc 1 glc 1 grc 1 viagate 0]
place min $mincell 108 $ys
place mip $mipcell 120 $ys
foreach {key x w} {min 108 1 mip 120 2} {
    # gate from the bottom contact, drain down on Metal3, source up on Metal2
    vbar m1 $x [expr {$ys - $w / 2.0 - 0.22}] $gatey(rst33) 0.2
    via 1 $x $gatey(rst33)
    via 2 [expr {$x - 0.415}] [expr {$ys - 0.2}]
    vbar m3 [expr {$x - 0.415}] $gatey(rst33b) [expr {$ys - 0.2}] 0.3
    via 2 [expr {$x - 0.415}] $gatey(rst33b)
}
# the unused top gate contacts meet the Metal1 area
rect m1 107.85 [expr {$ys + 0.64}] 108.15 [expr {$ys + 0.95}]
rect m1 119.75 [expr {$ys + 1.14}] 120.25 [expr {$ys + 1.33}]
# nmos source to the ring above
vbar m2 108.415 $ys [expr {$ys + 8.5}] 0.2
via 1 108.415 [expr {$ys + 8.5}]
# pmos source to its own well ring, and the ring to the avdd line
rect m1 120.5 [expr {$ys - 0.5}] 120.9 $ys
rect m1 120.9 [expr {$ys - 1.1}] 121.6 [expr {$ys - 0.8}]
via 1 121.45 [expr {$ys - 0.95}]
vbar m2 121.45 $gatey(avdd) [expr {$ys - 0.95}] 0.3

# chain ends up to their switches on Metal3
foreach name {rinp rinn lfbn lfbp lfbpb lfbnb} {
    set x $exitx($name)
    via 2 $x $switchend($name)
    vbar m3 $x $switchend($name) $drainy 0.3
}

# ota1: the pair above, then the current sources, loads and second stage, then CMFB

# pair out of the quad: drains and gates to risers at the sides, tail down the middle
lassign $rowy upper lower
via 3 88 [expr {$upper - 6}]
via 3 88 [expr {$lower - 6}]
via 3 140 [expr {$upper + 6}]
via 3 140 [expr {$lower + 6}]
via 3 114 $upper
via 3 114 $lower
via 3 90 [expr {$upper + 14.5}]
via 3 90 [expr {$lower - 14.5}]
via 3 138 [expr {$upper + 15.7}]
via 3 138 [expr {$lower - 15.7}]
vbar m4 90 [expr {$qy - 30}] $sourcey 0.3
vbar m4 138 [expr {$qy - 31.2}] $sourcey 0.3
via 3 90 $sourcey
via 3 138 $sourcey

# source and drain columns of a multi-finger device, and their cuts to two bars
proc columns {x nf l} {
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set result {}
    for {set c 0} {$c <= $nf} {incr c} {
        lappend result [expr {$x0 + $pitch * $c}]
    }
    return $result
}
proc strap {x nf l drainy sourcey} {
    set cs [columns $x $nf $l]
    for {set c 0} {$c <= $nf} {incr c} {
        via 2 [lindex $cs $c] [expr {$c % 2 ? $sourcey : $drainy}]
    }
    return [list [expr {[lindex $cs 0] - 0.15}] [expr {[lindex $cs end] + 0.15}]]
}

set pmos51 [makecell sg13_hv_pmos w 5 l 1 nf 30 guard 0 conn_gates 1 viagate 0]
set tailcell [makecell sg13_hv_pmos w 5 l 1 nf 12 guard 0 conn_gates 1 viagate 0]
set mctcell [makecell sg13_hv_pmos w 5 l 1 nf 8 guard 0 conn_gates 1 viagate 0]
set mb0cell [makecell sg13_hv_pmos w 5 l 1 nf 1 guard 0 viagate 0]
set mpdcell [makecell sg13_hv_pmos w 1 l 0.45 nf 1 guard 0 viagate 0]

# current sources in one avdd well: M7P MTAIL M7N, then MPD MB0 MCT
set p1 86.0
set p2 76.0
place m7p $pmos51 82.22 $p1
place mtail $tailcell 114 $p1
place m7n $pmos51 145.78 $p1
place mpd $mpdcell 97 $p2
place mb0 $mb0cell 103 $p2
place mct $mctcell 116 $p2
foreach {key x nf} {m7p 82.22 30 mtail 114 12 m7n 145.78 30} {
    set span($key) [strap $x $nf 1 [expr {$p1 - 1.2}] [expr {$p1 + 1.2}]]
}
set span(mct) [strap 116 8 1 [expr {$p2 - 1.2}] [expr {$p2 + 1.2}]]
hbar m3 [expr {$p1 + 1.2}] 58 170 0.3
hbar m3 [expr {$p1 - 1.2}] [lindex $span(m7p) 0] [lindex $span(m7p) 1] 0.3
hbar m3 [expr {$p1 - 1.2}] [lindex $span(mtail) 0] [lindex $span(mtail) 1] 0.3
hbar m3 [expr {$p1 - 1.2}] [lindex $span(m7n) 0] [lindex $span(m7n) 1] 0.3
hbar m3 [expr {$p2 - 1.2}] [lindex $span(mct) 0] 132.15 0.3
hbar m3 [expr {$p2 + 1.2}] 89.35 123 0.3
# gates: one Metal1 bar under the first row, the second row's gates up to it
hbar m1 [expr {$p1 - 2.72}] 61 167 0.16
vbar m1 103 [expr {$p2 + 2.72}] [expr {$p1 - 2.72}] 0.3
vbar m1 116 [expr {$p2 + 2.72}] [expr {$p1 - 2.72}] 0.3
# MB0: source up, drain to ib on Metal3
via 2 103.69 [expr {$p2 + 1.2}]
via 2 102.31 [expr {$p2 - 1.2}]
hbar m3 [expr {$p2 - 1.2}] 102.16 104.45 0.3
# MPD: source up, drain down to ib, gate to en33; its unused bottom contact padded
rect m1 96.85 [expr {$p2 - 1.03}] 97.15 [expr {$p2 - 0.64}]
via 2 97.415 [expr {$p2 + 0.2}]
vbar m3 97.415 [expr {$p2 + 0.2}] [expr {$p2 + 1.2}] 0.3
via 2 96.585 [expr {$p2 - 0.2}]
vbar m3 96.585 72.5 [expr {$p2 - 0.2}] 0.3
hbar m3 72.5 96.435 104.45 0.3
vbar m1 97 [expr {$p2 + 0.72}] 79.5 0.2
stack 1 3 97 79.5
hbar m3 79.5 84 97 0.3
via 3 84 79.5
vbar m4 84 79.5 $gatey(en33) 0.3
stack 2 4 84 $gatey(en33)
# the two rows' avdd bars, and ib from the bottom edge
via 3 89.5 [expr {$p1 + 1.2}]
via 3 89.5 [expr {$p2 + 1.2}]
vbar m4 89.5 [expr {$p2 + 1.2}] [expr {$p1 + 1.2}] 0.3
vbar m4 104.3 12 [expr {$p1 - 2.72}] 0.3
stack 1 4 104.3 [expr {$p1 - 2.72}]
via 3 104.3 72.5
via 3 104.3 [expr {$p2 - 1.2}]
ring ntap 114 81 112 20
stack 1 3 58 [expr {$p1 + 1.2}]
stack 1 3 170 [expr {$p1 + 1.2}]
# tail up to the pair
via 3 114 [expr {$p1 - 1.2}]
vbar m4 114 [expr {$p1 - 1.2}] [lindex $rowy 0] 0.3

# loads, second stage and CMFB loads in one substrate ring
set n1 52.0
set m6cell [makecell sg13_hv_nmos w 10 l 0.5 nf 6 guard 0 conn_gates 1 viagate 0]
set m3cell [makecell sg13_hv_nmos w 9 l 6 nf 2 guard 0 conn_gates 1 viagate 0]
set mclcell [makecell sg13_hv_nmos w 6 l 6 nf 2 guard 0 conn_gates 1 viagate 0]
foreach {key cell x nf l w drain} [list \
        m6p $m6cell 75.5 6 0.5 10 op   m3p $m3cell 87.8 2 6 9 s1p   mcla $mclcell 103.9 2 6 6 cmo \
        mclb $mclcell 124.1 2 6 6 cmd  m3n $m3cell 140.2 2 6 9 s1n  m6n $m6cell 152.5 6 0.5 10 on] {
    place $key $cell $x $n1
    set span($key) [strap $x $nf $l [expr {$n1 + 1.5}] [expr {$n1 - 1.5}]]
    set gatetop($key) [expr {$n1 + $w / 2.0 + 0.22}]
    set gatebot($key) [expr {$n1 - $w / 2.0 - 0.22}]
}
hbar m3 [expr {$n1 - 1.5}] 69 159 0.3
stack 1 3 69 [expr {$n1 - 1.5}]
stack 1 3 159 [expr {$n1 - 1.5}]
hbar m3 [expr {$n1 + 1.5}] 63.8 [lindex $span(m6p) 1] 0.3
hbar m3 [expr {$n1 + 1.5}] [lindex $span(m3p) 0] [lindex $span(m3p) 1] 0.3
hbar m3 [expr {$n1 + 1.5}] [lindex $span(mcla) 0] [lindex $span(mcla) 1] 0.3
hbar m3 [expr {$n1 + 1.5}] [lindex $span(mclb) 0] [lindex $span(mclb) 1] 0.3
hbar m3 [expr {$n1 + 1.5}] [lindex $span(m3n) 0] [lindex $span(m3n) 1] 0.3
hbar m3 [expr {$n1 + 1.5}] [lindex $span(m6n) 0] 164.2 0.3
# diodes: drain column up to the gate strip
foreach {key x} {mcla 103.9 mclb 124.1} {
    set cx [lindex [columns $x 2 6] 0]
    vbar m1 $cx $n1 $gatetop($key) 0.3
}
# second stage gates from the first stage
foreach {key x target} {m6p 75.5 88 m6n 152.5 140} {
    vbar m1 $x $gatetop($key) [expr {$gatetop($key) + 0.8}] 0.3
    via 1 $x [expr {$gatetop($key) + 0.8}]
    hbar m2 [expr {$gatetop($key) + 0.8}] $x $target 0.3
    stack 2 4 $target [expr {$gatetop($key) + 0.8}]
}
via 3 88 [expr {$n1 + 1.5}]
via 3 140 [expr {$n1 + 1.5}]
vbar m4 88 [expr {$n1 + 1.5}] [expr {[lindex $rowy 0] - 6}] 0.3
vbar m4 140 [expr {$n1 + 1.5}] [expr {[lindex $rowy 0] + 6}] 0.3
# load gates on cmi
foreach {key x} {m3p 87.8 m3n 140.2} {
    vbar m1 $x 45 $gatebot($key) 0.3
    via 1 $x 45
}
hbar m2 45 85 143 0.3
stack 2 4 98 45
vbar m4 98 12 45 0.3
ring hvptap 114 $n1 90 18

# CMFB pair in its own well on ctail
set c1 28.0
set mcacell [makecell sg13_hv_pmos w 5 l 1 nf 4 guard 0 conn_gates 1 viagate 0]
place mca $mcacell 108 $c1
place mcb $mcacell 120 $c1
set span(mca) [strap 108 4 1 [expr {$c1 - 1.2}] [expr {$c1 + 1.2}]]
set span(mcb) [strap 120 4 1 [expr {$c1 - 1.2}] [expr {$c1 + 1.2}]]
hbar m3 [expr {$c1 + 1.2}] [lindex $span(mca) 0] 132.15 0.3
hbar m3 [expr {$c1 - 1.2}] 102.85 [lindex $span(mca) 1] 0.3
hbar m3 [expr {$c1 - 1.2}] [lindex $span(mcb) 0] 125.15 0.3
ring ntap 114 $c1 28 12
stack 1 3 128 [expr {$c1 + 1.2}]
via 3 132 [expr {$c1 + 1.2}]
via 3 132 [expr {$p2 - 1.2}]
vbar m4 132 [expr {$c1 + 1.2}] [expr {$p2 - 1.2}] 0.3
foreach x {103 125} {
    via 3 $x [expr {$c1 - 1.2}]
    via 3 $x [expr {$n1 + 1.5}]
}
vbar m4 103 12 [expr {$n1 + 1.5}] 0.3
vbar m4 125 [expr {$c1 - 1.2}] [expr {$n1 + 1.5}] 0.3
# gates: cms on Metal3 along the bottom, vcm to the bottom edge
set cmsy 17.0
foreach {x} {108 120} {
    vbar m1 $x [expr {$c1 - 2.72}] [expr {$c1 - 3.4}] 0.3
    via 1 $x [expr {$c1 - 3.4}]
}
vbar m2 108 $cmsy [expr {$c1 - 3.4}] 0.3
via 2 108 $cmsy
vbar m2 120 12 [expr {$c1 - 3.4}] 0.3

# Miller capacitors and nulling resistors at the sides
set cccell [makecell cap_cmim w 36 l 36]
set rzcell [makecell rppd w 1 l 4.398 nx 1 bar 0 guard 0 vias 0]
set ccy 128.0
foreach {key x rzx zx vx first} {p 42 67 62.5 64 88 n 186 161 165.5 164 140} {
    place cc$key $cccell $x $ccy
    place rz$key $rzcell $rzx $ccy
    set dir [expr {$x < 114 ? 1 : -1}]
    # top plate out over the edge of the MIM to a Metal5 island
    rect m6 [expr {$x + $dir * 17}] [expr {$ccy - 1}] [expr {$zx + $dir * 0.82}] [expr {$ccy + 1}]
    via5 $zx $ccy
    via 4 $zx $ccy
    lassign [pin rz$key R1] hx hy
    hbar m4 $ccy $zx $hx 0.3
    vbar m4 $hx $ccy $hy 0.3
    stack 1 4 $hx $hy
    lassign [pin rz$key R2] hx hy
    stack 1 3 $hx $hy
    hbar m3 $hy $hx $first 0.3
    via 3 $first $hy
    # bottom plate to the output line
    set edge [expr {$x + $dir * 18.6}]
    rect m5 [expr {$edge - $dir * 1}] [expr {$ccy - 17.6}] [expr {$vx + $dir * 0.5}] [expr {$ccy - 15.6}]
    via 4 $vx [expr {$ccy - 16.6}]
    via 3 $vx [expr {$n1 + 1.5}]
    via 3 $vx [expr {$p1 - 1.2}]
    vbar m4 $vx [expr {$n1 + 1.5}] [expr {$ccy - 16.6}] 0.3
}

# CMFB sense: 13 rppd units a side with a dummy at each end, bypass caps below
# The 778.18 um resistors are straight units in series because Magic extracts a
# bent rppd wrongly; netgen merges them back into one.
set cmcell [makecell rppd w 1 l 59.86 nx 15 bar 0 guard 0 vias 0]
set ccmcell [makecell cap_cmim w 11.5 l 11.5]
set cmy 66.0
set cmsx {108}
foreach {key x outx capx} {p 19 64 48 n 209 164 180} {
    place rcm$key $cmcell $x $cmy
    place ccm$key $ccmcell $capx 40
    for {set k 0} {$k < 15} {incr k} {
        lassign [pin rcm$key R1_$k] ux($k) ut($k)
        lassign [pin rcm$key R2_$k] ux($k) ub($k)
    }
    # chain from the output at the top of the first unit to cms at the bottom of the last
    if {$x < 114} {
        set order {1 2 3 4 5 6 7 8 9 10 11 12 13}
    } else {
        set order {13 12 11 10 9 8 7 6 5 4 3 2 1}
    }
    for {set i 0} {$i < 12} {incr i} {
        set a [lindex $order $i]
        set b [lindex $order [expr {$i + 1}]]
        set y [expr {$i % 2 ? $ut($a) : $ub($a)}]
        hbar m1 $y $ux($a) $ux($b) 0.16
    }
    set first [lindex $order 0]
    set last [lindex $order end]
    via 1 $ux($first) $ut($first)
    vbar m2 $ux($first) $ut($first) 100 0.3
    via 2 $ux($first) 100
    via 1 $ux($last) $ub($last)
    vbar m2 $ux($last) $cmsy $ub($last) 0.3
    via 2 $ux($last) $cmsy
    lappend cmsx $ux($last)
    foreach k {0 14} {
        vbar m1 $ux($k) $ut($k) [expr {$cmy + 33}] 0.3
        vbar m1 $ux($k) $ub($k) [expr {$cmy - 33}] 0.3
    }
    ring ptap $x $cmy 26 66
    # bypass cap: top plate to cms, bottom plate to the output
    set dir [expr {$x < 114 ? 1 : -1}]
    rect m6 [expr {$capx - $dir * 5.5}] 39.18 [expr {$capx - $dir * 8.82}] 40.82
    via5 [expr {$capx - $dir * 8}] 40
    stack 3 5 [expr {$capx - $dir * 8}] 40
    vbar m3 [expr {$capx - $dir * 8}] $cmsy 40 0.3
    lappend cmsx [expr {$capx - $dir * 8}]
    rect m5 [expr {$capx + $dir * 5}] 39 [expr {$outx + $dir * 0.5}] 41
    via 4 $outx 40
    vbar m4 $outx 40 [expr {$n1 + 1.5}] 0.3
}
set cmsx [lsort -real $cmsx]
hbar m3 $cmsy [expr {[lindex $cmsx 0] - 0.15}] [expr {[lindex $cmsx end] + 0.15}] 0.3
hbar m3 100 0 64.15 0.3
hbar m3 100 163.85 $blockright 0.3
via 3 64 100
via 3 164 100

# supplies: avdd from the bottom edge through the current source well to the switch row
vbar m4 168 12 $gatey(avdd) 0.3
stack 1 4 168 71
stack 2 4 168 $gatey(avdd)

# vss spines on Metal4 down both edges, each substrate ring tied to them
set spines {2 226}
foreach x $spines {
    vbar m4 $x 12 306 0.4
}
hbar m3 13 2 226 0.4
via 3 2 13
via 3 226 13
proc tospine {layer y x1 x2} {
    # Metal1 ring side at x1 to the spine at x2
    stack 1 $layer $x1 $y
    hbar m$layer $y $x1 $x2 0.3
    stack $layer 4 $x2 $y
}
tospine 3 [expr {$n1 - 1.5}] 69 2
tospine 3 [expr {$n1 - 1.5}] 159 226
tospine 2 $cmy 6 2
tospine 2 $cmy 222 226
set ringside [expr {($rightend - $leftend + 2) / 2.0}]
tospine 2 $ry [expr {$rx - $ringside}] 2
tospine 2 $ry [expr {$rx + $ringside}] 226
tospine 2 [expr {$ys + 4}] 20 2
tospine 2 [expr {$ys + 4}] 208 226
foreach {x tx} {2 10 226 218} {
    hbar m4 303 $x $tx 0.4
    foreach dx {-0.3 0.3} {
        rect via4 [expr {$tx + $dx - 0.1}] 302.9 [expr {$tx + $dx + 0.1}] 303.1
    }
    rect m4 [expr {$tx - 0.6}] 302.6 [expr {$tx + 0.6}] 303.4
}

# labels: every port on metal in the top cell, and a few inner nets by name

proc portlabel {name layer x y} {
    box values [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make
    select clear
}
proc netlabel {name layer x y} {
    box values [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $name c $layer
}

foreach {group name} {rinp inp lfbn fbn lfbpb fbpb} {
    portlabel $name m2 [expr {$blockright - 0.3}] $portend($group)
}
foreach {group name} {rinn inn lfbp fbp lfbnb fbnb} {
    portlabel $name m2 0.3 $portend($group)
}
portlabel op m3 0.3 100
portlabel on m3 [expr {$blockright - 0.3}] 100
portlabel cp m3 0.3 $cpy
portlabel cn m3 [expr {$blockright - 0.3}] $cny
portlabel cmo m4 103 12.3
portlabel cmi m4 98 12.3
portlabel vcm m2 120 12.3
portlabel ib m4 104.3 12.3
foreach name {trim2 trim1 trim0 rst33 en33} {
    portlabel $name m2 0.3 $gatey($name)
}
portlabel avdd m4 168 12.3
portlabel vss m4 2 12.3

netlabel vgp m4 90 170
netlabel vgn m4 138 170
netlabel s1p m4 88 95
netlabel s1n m4 140 95
netlabel tail m4 114 95
netlabel ctail m4 132 60
netlabel cms m3 114 $cmsy
netlabel cmd m4 125 40
netlabel rst33b m2 60 $gatey(rst33b)
foreach key {cb0p cb1p cb2p cb0n cb1n cb2n} {
    netlabel $key m4 $dropx($key) [expr {$ys + 10}]
}
foreach {group key} {rinp sinp rinn sinn lfbn slfbn lfbp slfbp lfbpb slfbpb lfbnb slfbnb} {
    netlabel $key m3 $exitx($group) [expr {$ys - 12}]
}


gds write krimo_int1.gds
quit -noprompt
