# Small line charts for the datasheet, drawn by ImageMagick from an MVG script

namespace eval ::chart {
    variable width 640
    variable height 400
    variable margin {70 20 30 55}
    variable colours {#1f4e9c #c0392b #2e8b57 #8e44ad #d68910}
}

# Round steps of 1, 2 or 5 times a power of ten, about count of them over low to high
proc ::chart::ticks {low high {count 6}} {
    if {!($high > $low)} {
        error "chart: empty range $low to $high"
    }
    set raw [expr {($high - $low) / $count}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set ticks {}
    set first [expr {ceil($low / $step - 1e-9) * $step}]
    for {set value $first} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $step ? 0.0 : $value}]
    }
    return $ticks
}

proc ::chart::label {value} {
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.3g $value]
    }
    return $text
}

# Draw series (each a dict with name, points {x y x y ...} and optionally style line or
# dots) into a PNG at path. options: title, xlabel, ylabel, xrange, yrange, xlog and
# legend (top-right, top-left, bottom-right or bottom-left).
proc ::chart::chart {path series args} {
    variable width
    variable height
    variable margin
    variable colours
    if {[auto_execok convert] eq ""} {
        error "chart: ImageMagick's convert is not on PATH"
    }
    set options [dict merge {title {} xlabel {} ylabel {} xrange {} yrange {} xlog 0 legend top-right} $args]
    set xlog [dict get $options xlog]

    # data ranges
    set xs {}
    set ys {}
    foreach line $series {
        set points [dict get $line points]
        if {[llength $points] < 2 || [llength $points] % 2} {
            error "chart: series \"[dict get $line name]\" has no x y pairs"
        }
        foreach {x y} $points {
            if {$xlog && $x <= 0} {
                error "chart: x $x on a log axis"
            }
            lappend xs [expr {$xlog ? log10($x) : $x}]
            lappend ys $y
        }
    }
    lassign [dict get $options xrange] xlow xhigh
    if {$xlow eq ""} {
        set xlow [tcl::mathfunc::min {*}$xs]
        set xhigh [tcl::mathfunc::max {*}$xs]
    } elseif {$xlog} {
        set xlow [expr {log10($xlow)}]
        set xhigh [expr {log10($xhigh)}]
    }
    lassign [dict get $options yrange] ylow yhigh
    if {$ylow eq ""} {
        set ylow [tcl::mathfunc::min {*}$ys]
        set yhigh [tcl::mathfunc::max {*}$ys]
        set pad [expr {$yhigh > $ylow ? 0.05 * ($yhigh - $ylow) : 1.0}]
        set ylow [expr {$ylow - $pad}]
        set yhigh [expr {$yhigh + $pad}]
    }

    lassign $margin left top right bottom
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    set mapx [list apply {{x low high left span} {expr {$left + double($x - $low) / ($high - $low) * $span}}}]
    set mapy [list apply {{y low high top span} {expr {$top + double($high - $y) / ($high - $low) * $span}}}]

    set draw [list "viewbox 0 0 $width $height" "fill white rectangle 0,0 $width,$height" \
        "font DejaVu-Sans" "font-size 12" "stroke-antialias 1"]

    # grid and tick labels
    if {$xlog} {
        set xticks {}
        for {set decade [expr {int(ceil($xlow - 1e-9))}]} {$decade <= $xhigh + 1e-9} {incr decade} {
            lappend xticks $decade
        }
    } else {
        set xticks [chart::ticks $xlow $xhigh]
    }
    foreach tick $xticks {
        set x [{*}$mapx $tick $xlow $xhigh $left $plot_width]
        lappend draw "stroke #d0d0d0 stroke-width 1 line $x,$top $x,[expr {$top + $plot_height}]"
        set text [expr {$xlog ? [chart::label [expr {10.0 ** $tick}]] : [chart::label $tick]}]
        lappend draw "stroke none fill black text [expr {$x - 4 * [string length $text]}],[expr {$top + $plot_height + 16}] \"$text\""
    }
    foreach tick [chart::ticks $ylow $yhigh] {
        set y [{*}$mapy $tick $ylow $yhigh $top $plot_height]
        lappend draw "stroke #d0d0d0 stroke-width 1 line $left,$y [expr {$left + $plot_width}],$y"
        set text [chart::label $tick]
        lappend draw "stroke none fill black text [expr {$left - 8 - 7 * [string length $text]}],[expr {$y + 4}] \"$text\""
    }
    lappend draw "stroke black stroke-width 1 fill none rectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]"

    # series, clipped to the frame
    lappend draw "push graphic-context"
    set index 0
    foreach line $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set style [expr {[dict exists $line style] ? [dict get $line style] : "line"}]
        set coordinates {}
        foreach {x y} [dict get $line points] {
            if {$xlog} {
                set x [expr {log10($x)}]
            }
            set y [expr {min(max($y, $ylow), $yhigh)}]
            lappend coordinates [format %.2f,%.2f [{*}$mapx $x $xlow $xhigh $left $plot_width] \
                [{*}$mapy $y $ylow $yhigh $top $plot_height]]
        }
        if {$style eq "dots"} {
            foreach point $coordinates {
                lassign [split $point ,] px py
                lappend draw "stroke $colour fill $colour circle $px,$py [expr {$px + 3}],$py"
            }
        } else {
            lappend draw "stroke $colour stroke-width 1.5 fill none polyline [join $coordinates { }]"
        }
        incr index
    }
    lappend draw "pop graphic-context"

    # legend in a box at the chosen corner
    set longest 0
    foreach line $series {
        set longest [expr {max($longest, [string length [dict get $line name]])}]
    }
    set box_width [expr {7 * $longest + 16}]
    set box_height [expr {16 * [llength $series] + 8}]
    set box_left [expr {[string match *left [dict get $options legend]] ? $left + 8 : $left + $plot_width - $box_width - 8}]
    set box_top [expr {[string match bottom* [dict get $options legend]] ? $top + $plot_height - $box_height - 8 : $top + 8}]
    lappend draw "stroke #808080 stroke-width 1 fill white rectangle $box_left,$box_top [expr {$box_left + $box_width}],[expr {$box_top + $box_height}]"
    set index 0
    foreach line $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        lappend draw "stroke none fill $colour text [expr {$box_left + 8}],[expr {$box_top + 17 + 16 * $index}] \"[dict get $line name]\""
        incr index
    }

    # titles
    lappend draw "stroke none fill black font-size 14 text $left,[expr {$top - 4}] \"[dict get $options title]\""
    lappend draw "font-size 12 text [expr {$left + $plot_width / 2 - 4 * [string length [dict get $options xlabel]]}],[expr {$height - 12}] \"[dict get $options xlabel]\""
    lappend draw "push graphic-context translate 16,[expr {$top + $plot_height / 2 + 4 * [string length [dict get $options ylabel]]}] rotate -90 text 0,0 \"[dict get $options ylabel]\" pop graphic-context"

    # ImageMagick's policy here refuses -draw @file, so the script goes through a pipe
    exec convert mvg:- $path << [join $draw \n]
    return $path
}
