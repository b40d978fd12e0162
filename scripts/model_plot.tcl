# Spectrum picture of the model as a PNG, drawn pixel by pixel (no plotting library)
# usage: tclsh scripts/model_plot.tcl SPECTRUM.dat OUTPUT.png
#   SPECTRUM.dat holds 'frequency_hz power_dbfs' lines, # before a comment, and its
#   first comment line becomes the picture's title

namespace eval ::plot {
    variable width 640
    variable height 400

    # plot area and axes: log frequency from 10 Hz to 1 MHz, -180 to 0 dBFS
    variable left 64
    variable right 616
    variable top 34
    variable bottom 350
    variable f_low 10.0
    variable f_high 1e6
    variable db_low -180.0
    variable db_high 0.0

    # 5 x 7 glyphs, a byte a row with the leftmost pixel in bit 4
    variable glyphs {
        0 {0e 11 13 15 19 11 0e}  1 {04 0c 04 04 04 04 0e}  2 {0e 11 01 02 04 08 1f}
        3 {1f 02 04 02 01 11 0e}  4 {02 06 0a 12 1f 02 02}  5 {1f 10 1e 01 01 11 0e}
        6 {06 08 10 1e 11 11 0e}  7 {1f 01 02 04 08 08 08}  8 {0e 11 11 0e 11 11 0e}
        9 {0e 11 11 0f 01 02 0c}  - {00 00 00 1f 00 00 00}  . {00 00 00 00 00 0c 0c}
        , {00 00 00 00 0c 04 08}  ( {02 04 08 08 08 04 02}  ) {08 04 02 02 02 04 08}
        / {00 01 02 04 08 10 00}  : {00 0c 0c 00 0c 0c 00}  = {00 00 1f 00 1f 00 00}
        A {0e 11 11 1f 11 11 11}  B {1e 11 11 1e 11 11 1e}  C {0e 11 10 10 10 11 0e}
        D {1c 12 11 11 11 12 1c}  E {1f 10 10 1e 10 10 1f}  F {1f 10 10 1e 10 10 10}
        G {0e 11 10 17 11 11 0f}  H {11 11 11 1f 11 11 11}  I {0e 04 04 04 04 04 0e}
        K {11 12 14 18 14 12 11}  L {10 10 10 10 10 10 1f}  M {11 1b 15 15 11 11 11}
        N {11 11 19 15 13 11 11}  O {0e 11 11 11 11 11 0e}  P {1e 11 11 1e 10 10 10}
        Q {0e 11 11 11 15 12 0d}  R {1e 11 11 1e 14 12 11}  S {0f 10 10 0e 01 01 1e}
        T {1f 04 04 04 04 04 04}  U {11 11 11 11 11 11 0e}  V {11 11 11 11 11 0a 04}
        W {11 11 11 15 15 15 0a}  X {11 11 0a 04 0a 11 11}  Y {11 11 11 0a 04 04 04}
        Z {1f 01 02 04 08 10 1f}
    }
}

proc ::plot::blank {} {
    variable width
    variable height
    variable pixels
    set pixels [lrepeat [expr {$width * $height * 3}] 255]
}

proc ::plot::dot {x y colour} {
    variable width
    variable height
    variable pixels
    if {$x < 0 || $y < 0 || $x >= $width || $y >= $height} {
        return
    }
    set index [expr {3 * ($y * $width + $x)}]
    lassign $colour r g b
    lset pixels $index $r
    lset pixels [expr {$index + 1}] $g
    lset pixels [expr {$index + 2}] $b
}

proc ::plot::vertical {x y0 y1 colour {dash 0}} {
    for {set y [expr {min($y0, $y1)}]} {$y <= max($y0, $y1)} {incr y} {
        if {$dash == 0 || ($y / $dash) % 2 == 0} {
            plot::dot $x $y $colour
        }
    }
}

proc ::plot::horizontal {y x0 x1 colour {dash 0}} {
    for {set x [expr {min($x0, $x1)}]} {$x <= max($x0, $x1)} {incr x} {
        if {$dash == 0 || ($x / $dash) % 2 == 0} {
            plot::dot $x $y $colour
        }
    }
}

# Text in capitals; anchor is left, centre or right of x
proc ::plot::text {x y string {anchor left} {colour {0 0 0}}} {
    variable glyphs
    set string [string toupper $string]
    set length [expr {6 * [string length $string] - 1}]
    switch -- $anchor {
        centre {set x [expr {$x - $length / 2}]}
        right {set x [expr {$x - $length}]}
    }
    foreach char [split $string ""] {
        if {[dict exists $glyphs $char]} {
            set row 0
            foreach byte [dict get $glyphs $char] {
                scan $byte %x bits
                for {set column 0} {$column < 5} {incr column} {
                    if {$bits & (0x10 >> $column)} {
                        plot::dot [expr {$x + $column}] [expr {$y + $row}] $colour
                    }
                }
                incr row
            }
        } elseif {$char ne " "} {
            error "plot: no glyph for '$char'"
        }
        incr x 6
    }
}

proc ::plot::x_of {frequency} {
    variable left
    variable right
    variable f_low
    variable f_high
    expr {int(round($left + ($right - $left) * log10($frequency / $f_low) / log10($f_high / $f_low)))}
}

proc ::plot::y_of {db} {
    variable top
    variable bottom
    variable db_low
    variable db_high
    set db [expr {min(max($db, $db_low), $db_high)}]
    expr {int(round($bottom - ($bottom - $top) * ($db - $db_low) / ($db_high - $db_low)))}
}

proc ::plot::chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc ::plot::write_png {path comment} {
    variable width
    variable height
    variable pixels
    set raw ""
    set stride [expr {3 * $width}]
    for {set y 0} {$y < $height} {incr y} {
        append raw [binary format c 0] [binary format c* [lrange $pixels [expr {$y * $stride}] [expr {($y + 1) * $stride - 1}]]]
    }
    set png [binary format c8 {-119 80 78 71 13 10 26 10}]
    append png [plot::chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    append png [plot::chunk tEXt "Comment\0$comment"]
    append png [plot::chunk IDAT [zlib compress $raw 9]]
    append png [plot::chunk IEND ""]
    set handle [open $path wb]
    puts -nonewline $handle $png
    close $handle
}

# Spectrum file: frequency and dBFS pairs, the title from the first comment
proc ::plot::read_spectrum {path} {
    if {![file readable $path]} {
        error "plot: no spectrum at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set title ""
    set points {}
    foreach line $lines {
        if {[string match "#*" $line]} {
            if {$title eq "" && [regexp {^#[^:]*:\s*(.*)$} $line -> text]} {
                set title $text
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]] || [lindex $words 0] <= 0} {
            error "plot: '$line' in $path is no frequency and level"
        }
        lappend points {*}$words
    }
    if {[llength $points] < 4} {
        error "plot: $path holds no spectrum"
    }
    return [list $title $points]
}

proc ::plot::spectrum {source target} {
    variable left
    variable right
    variable top
    variable bottom
    variable f_low
    variable f_high
    variable db_low
    variable db_high
    lassign [plot::read_spectrum $source] title points
    plot::blank
    set grid {215 215 215}

    # grid, ticks and labels
    foreach frequency {10 100 1e3 1e4 1e5 1e6} label {10 100 1K 10K 100K 1M} {
        set x [plot::x_of $frequency]
        plot::vertical $x $top $bottom $grid
        plot::text $x [expr {$bottom + 6}] $label centre
    }
    for {set db $db_low} {$db <= $db_high} {set db [expr {$db + 20}]} {
        set y [plot::y_of $db]
        plot::horizontal $y $left $right $grid
        plot::text [expr {$left - 5}] [expr {$y - 3}] [format %.0f $db] right
    }
    plot::vertical [plot::x_of 2e4] $top $bottom {220 60 60} 3
    plot::text [expr {[plot::x_of 2e4] + 4}] [expr {$top + 4}] "20 KHZ" left {220 60 60}

    # the spectrum: each pixel column spans its bins from lowest to highest
    foreach {frequency db} $points {
        if {$frequency < $f_low || $frequency > $f_high} {
            continue
        }
        set x [plot::x_of $frequency]
        set y [plot::y_of $db]
        if {[info exists low($x)]} {
            set low($x) [expr {max($low($x), $y)}]
            set high($x) [expr {min($high($x), $y)}]
        } else {
            set low($x) $y
            set high($x) $y
        }
    }
    set previous ""
    foreach x [lsort -integer [array names low]] {
        set y0 $high($x)
        set y1 $low($x)
        if {$previous ne ""} {
            lassign $previous p0 p1
            set y0 [expr {min($y0, $p1)}]
            set y1 [expr {max($y1, $p0)}]
        }
        plot::vertical $x $y0 $y1 {30 70 180}
        set previous [list $high($x) $low($x)]
    }

    # frame and titles
    plot::horizontal $top $left $right {0 0 0}
    plot::horizontal $bottom $left $right {0 0 0}
    plot::vertical $left $top $bottom {0 0 0}
    plot::vertical $right $top $bottom {0 0 0}
    plot::text [expr {($left + $right) / 2}] 12 $title centre
    plot::text [expr {($left + $right) / 2}] [expr {$bottom + 22}] "FREQUENCY (HZ)" centre
    plot::text 6 [expr {$top - 16}] "DBFS" left
    plot::write_png $target "Written by scripts/model_plot.tcl from $source"
}

if {[info exists argv0] && [file tail $argv0] eq "model_plot.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "model_plot.tcl: give the spectrum file and the picture"
        exit 2
    }
    plot::spectrum {*}$argv
}
