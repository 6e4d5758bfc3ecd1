# ==========================================================================
# geometry.tcl    shapes, vias and device units of the layout scripts
# ==========================================================================

proc i {um} { expr {round($um * 200.0)} }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc vline {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }
proc hline {layer y x1 x2 half} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }

# Metal1 grows along y and metal2 along x, so that a via fits a 0.23 um strip
# between strips 0.44 um apart.
proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A strip or stub of metal1 runs from y0 to the metal2 track that
# ::track($key) holds, where a via is placed and its x noted in ::vias($key).
proc track_stub {key x y0} {
    set y $::track($key)
    if {$y < $y0} {
        vline m1 $x [expr {$y - 0.16}] $y0 0.115
    } else {
        vline m1 $x $y0 [expr {$y + 0.16}] 0.115
    }
    via1 $x $y
    if {$x ni $::vias($key)} { lappend ::vias($key) $x }
}

# --------------------------------------------------------------------------
# Generator units
# --------------------------------------------------------------------------
# One device from the kit's generator in its guard ring, the ring's lower
# left corner at x0 y0, its gate contacts on the side that gates names and
# joined on metal1. The result gives where metal1 meets the unit: the x of
# each strip from the left, the y where the strips end, the centre and y of
# the gate line, and the ring's sides with the y where they are reached.
proc device_unit {inst model w l nf pitch gpc x0 y0 gates} {
    if {$gates eq "top"} {
        set params [list topc 1 botc 0]
    } else {
        set params [list topc 0 botc 1]
    }
    box values [i $x0] [i $y0] [i $x0] [i $y0]
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf guard 1 \
        {*}$params viagl 100 viagr 100
    set fixed [cellname property [instance list celldef $inst] FIXED_BBOX]
    set ox [expr {$x0 - [lindex $fixed 0] / 200.0}]
    set oy [expr {$y0 - [lindex $fixed 1] / 200.0}]
    set rx2 [expr {$ox + [lindex $fixed 2] / 200.0}]
    set ry2 [expr {$oy + [lindex $fixed 3] / 200.0}]

    # diffusion centre, off the ring centre by half the one-sided contact
    set shift [expr {($gpc + 0.035) / 2.0}]
    if {$gates eq "top"} {
        set yd [expr {$oy - $shift}]
        set edge [expr {$yd - $w / 2.0 + 0.1}]
        set gy [expr {$yd + $w / 2.0 + $gpc}]
        set inner [expr {$y0 + 0.3}]
    } else {
        set yd [expr {$oy + $shift}]
        set edge [expr {$yd + $w / 2.0 - 0.1}]
        set gy [expr {$yd - $w / 2.0 - $gpc}]
        set inner [expr {$ry2 - 0.3}]
    }

    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$ox + ($j - $nf / 2.0) * $pitch}]
    }

    # gate contacts joined
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set first [expr {$ox - ($nf - 1) / 2.0 * $pitch}]
    set last  [expr {$ox + ($nf - 1) / 2.0 * $pitch}]
    hline m1 $gy [expr {$first - $half}] [expr {$last + $half}] 0.115

    dict create centre $ox strips $strips edge $edge gate $gy \
        sides [list $x0 $rx2] inner $inner
}
