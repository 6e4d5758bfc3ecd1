# ==========================================================================
# rows.tcl    rows of units, channels, trunks and ports
# ==========================================================================

# --------------------------------------------------------------------------
# Drawing rules
# --------------------------------------------------------------------------
set pitch       0.5     ;# metal2 track pitch
set margin      0.9     ;# guard ring to the nearest track
set gapwidth    2.0     ;# between LVT and standard groups
set trunkpitch  0.8     ;# metal3 trunk pitch
set trunkgap    1.5     ;# column edge to the first trunk
set capgap      1.5     ;# between capacitor bottom plates
set caprise     2.6     ;# above the plates, for the top plate's via
set ringgap     1.0     ;# between guard rings that are not shared
set wellrim     0.265   ;# generator's well beyond the guard ring centre

# gate contact distance from the diffusion, per generator
set polycont {nfet_01v8 0.275 nfet_01v8_lvt 0.275 pfet_01v8 0.32 pfet_01v8_lvt 0.32}

source layout/geometry.tcl

# --------------------------------------------------------------------------
# Unit geometry, from the generator's rules
# --------------------------------------------------------------------------
# Every device is drawn as equal units, one generator call each, with nf
# fingers of width w. LVS merges the units back into the schematic device.
# Even strips of a unit are the source, odd strips the drain.
proc leff {name} {
    dict with ::device $name {}
    expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}
}
proc finger_pitch {name} { expr {[leff $name] + 0.29} }

proc ring_width {name} {
    dict with ::device $name {}
    expr {($nf - 1) * [finger_pitch $name] + [leff $name] + 1.43}
}

proc ring_height {name} {
    dict with ::device $name {}
    expr {$w + [dict get $::polycont $model] + 0.985}
}

# --------------------------------------------------------------------------
# Device table
# --------------------------------------------------------------------------
proc read_tables {} {
    global devices capacitors rows device capacitor
    set device [dict create]
    foreach {name model w l nf units d g s} $devices {
        dict set device $name [dict create model $model w $w l $l nf $nf units $units d $d g $g s $s]
    }
    set capacitor [dict create]
    foreach {name w l top bottom} $capacitors {
        dict set capacitor $name [dict create w $w l $l top $top bottom $bottom]
    }

    # every unit placed exactly as often as the table asks
    set placed [dict create]
    foreach {row gates bulk unitlist} $rows {
        foreach unit $unitlist {
            if {$unit ne "gap"} { dict incr placed $unit }
        }
    }
    dict for {name spec} $device {
        if {![dict exists $placed $name] || [dict get $placed $name] != [dict get $spec units]} {
            error "$name is placed [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}] times, the table asks for [dict get $spec units]"
        }
    }
}

# --------------------------------------------------------------------------
# Nets leaving each row
# --------------------------------------------------------------------------
proc add_net {listname net} {
    upvar $listname nets
    if {$net ni $nets} { lappend nets $net }
}

# A net's reach in a row runs from the left edge of its first unit to the
# right edge of its last, about the row's centre.
proc reach_net {reachname net x1 x2} {
    upvar $reachname reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        set x1 [expr {min($x1, $low)}]
        set x2 [expr {max($x2, $high)}]
    }
    dict set reach $net [list $x1 $x2]
}

proc plan_rows {} {
    global rows device capacitor rowlist gapwidth capgap caprise ringgap
    set rowlist {}
    foreach {row gates bulk unitlist} $rows {
        set gatenets {}
        set stripnets {}
        set offsets {}
        set edges {}
        set width 0.0
        set height 0.0
        set previous ""
        foreach unit $unitlist {
            if {$unit eq "gap"} {
                set width [expr {$width + $gapwidth}]
                set previous ""
                lappend offsets {}
                continue
            }
            if {[dict exists $capacitor $unit]} {
                set spec [dict get $capacitor $unit]
                add_net gatenets [dict get $spec top]
                add_net gatenets [dict get $spec bottom]
                lappend offsets $width
                set size [expr {[dict get $spec w] + 1.86}]
                lappend edges [list $width [expr {$width + $size}] [dict get $spec top] [dict get $spec bottom]]
                set width [expr {$width + $size + $capgap}]
                set height [expr {max($height, [dict get $spec l] + 0.4 + $caprise)}]
                continue
            }
            set spec [dict get $device $unit]
            add_net gatenets [dict get $spec g]
            add_net stripnets [dict get $spec s]
            add_net stripnets [dict get $spec d]

            # Guard rings of unequal height are not shared, since their
            # contacts would not line up.
            set ringheight [ring_height $unit]
            if {$previous ne "" && $previous != $ringheight} {
                set width [expr {$width + $ringgap}]
            }
            set previous $ringheight
            lappend offsets $width
            lappend edges [list $width [expr {$width + [ring_width $unit]}] \
                               [dict get $spec g] [dict get $spec s] [dict get $spec d]]
            set width [expr {$width + [ring_width $unit]}]
            set height [expr {max($height, $ringheight)}]
        }
        # no gap after a row's last capacitor, so that the row stays centred
        if {[dict exists $capacitor [lindex $unitlist end]]} {
            set width [expr {$width - $capgap}]
        }
        set reach [dict create]
        foreach edge $edges {
            foreach net [lrange $edge 2 end] {
                reach_net reach $net [expr {[lindex $edge 0] - $width / 2.0}] \
                                     [expr {[lindex $edge 1] - $width / 2.0}]
            }
        }
        if {$bulk ne "-"} { add_net stripnets $bulk }
        if {$gates eq "top"} {
            set up $gatenets; set down $stripnets
        } else {
            set up $stripnets; set down $gatenets
        }
        lappend rowlist [dict create name $row gates $gates bulk $bulk units $unitlist \
                             offsets $offsets up $up down $down width $width height $height \
                             reach $reach]
    }
}

# --------------------------------------------------------------------------
# Mirrored pairs
# --------------------------------------------------------------------------
# pairs lists each mirrored pair as its right net, then its left net.
proc partner {net} {
    foreach {right left} $::pairs {
        if {$net eq $right} { return $left }
        if {$net eq $left} { return $right }
    }
    return ""
}

proc on_right {net} { expr {$net in [dict keys $::pairs]} }

# The two nets of a pair share one track where each stays in its own half
# of the row.
proc halves_apart {reach right left} {
    if {![dict exists $reach $right] || ![dict exists $reach $left]} { return 0 }
    expr {[lindex [dict get $reach $right] 0] > -0.001 && [lindex [dict get $reach $left] 1] < 0.001}
}

# --------------------------------------------------------------------------
# Rows and channels from the top down
# --------------------------------------------------------------------------
# track($channel,$group,$net) holds the y of a track and vias() the x of
# its vias. The first net of a group lies farthest from its row, so that a
# row with its gates at the bottom mirrors one with its gates at the top.
proc plan_channels {} {
    global rowlist track vias pitch margin
    set cursor 0.0
    set count [llength $rowlist]
    for {set r 0} {$r <= $count} {incr r} {
        set groups {}
        if {$r > 0} {
            set row [lindex $rowlist [expr {$r - 1}]]
            lappend groups upper [lreverse [dict get $row down]] [dict get $row reach]
        }
        if {$r < $count} {
            set row [lindex $rowlist $r]
            lappend groups lower [dict get $row up] [dict get $row reach]
        }
        set y [expr {$cursor - $margin + $pitch}]
        foreach {group nets reach} $groups {
            foreach net $nets {
                set other [partner $net]
                if {[info exists track($r,$group,$other)]
                    && ([on_right $net] ? [halves_apart $reach $net $other]
                                        : [halves_apart $reach $other $net])} {
                    set track($r,$group,$net) $track($r,$group,$other)
                } else {
                    set y [expr {$y - $pitch}]
                    set track($r,$group,$net) $y
                }
                set vias($r,$group,$net) {}
            }
        }
        set cursor [expr {$y - $margin}]
        if {$r == $count} break
        set row [lindex $rowlist $r]
        dict set row top $cursor
        set cursor [expr {$cursor - [dict get $row height]}]
        dict set row bottom $cursor
        lset rowlist $r $row
    }
}

# --------------------------------------------------------------------------
# Wiring to the tracks
# --------------------------------------------------------------------------
# A strip or stub of metal1 runs from y0 to the track of its net, where a
# via to metal2 is placed.
proc to_track {channel group net x y0} {
    track_stub $channel,$group,$net $x $y0
}

# --------------------------------------------------------------------------
# Units
# --------------------------------------------------------------------------
# A unit right of the centre line is wired as the mirror image of its
# partner on the left, its strips and gate stub exchanged end for end.
proc place_unit {inst name x0 rowbottom rowtop r gates bulk flip} {
    dict with ::device $name {}
    if {$gates eq "top"} {
        set y0 $rowbottom
        set gatechannel $r; set gategroup lower
        set stripchannel [expr {$r + 1}]; set stripgroup upper
    } else {
        set y0 [expr {$rowtop - [ring_height $name]}]
        set gatechannel [expr {$r + 1}]; set gategroup upper
        set stripchannel $r; set stripgroup lower
    }
    set p [finger_pitch $name]
    set placed [device_unit $inst $model $w $l $nf $p [dict get $::polycont $model] \
                    $x0 $y0 $gates]
    dict with placed {}

    # source and drain strips
    for {set j 0} {$j <= $nf} {incr j} {
        set strip [expr {$flip ? $nf - $j : $j}]
        to_track $stripchannel $stripgroup [expr {$strip % 2 ? $d : $s}] \
            [lindex $strips $j] $edge
    }

    # one gate stub to the track
    set stub [expr {($nf % 2) ? 0.0 : ($flip ? -$p / 2.0 : $p / 2.0)}]
    to_track $gatechannel $gategroup $g [expr {$centre + $stub}] $gate

    # guard ring sides to the bulk track
    foreach x $sides {
        to_track $stripchannel $stripgroup $bulk $x $inner
    }
}

# Top plate leaves on metal4 to a via3 above the bottom plate, the bottom
# plate on its own metal3. Both rise on metal3 to their tracks. Right of the
# centre line the generator's cell, which is not symmetric, is flipped and
# the wiring mirrored.
proc place_capacitor {name x0 y0 r flip} {
    dict with ::capacitor $name {}
    box values [i $x0] [i $y0] [i $x0] [i $y0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set platetop [expr {$y0 + $l + 0.4}]
    set size [expr {$w + 1.86}]

    set xt [expr {$flip ? $x0 + $size - 2.0 : $x0 + 2.0}]
    set yt [expr {$platetop + 1.8}]
    vline m4 $xt [expr {$platetop - 1.0}] $yt 0.3
    via3 $xt $yt
    set ytrack $::track($r,lower,$top)
    vline m3 $xt $yt $ytrack 0.2
    via2 $xt $ytrack
    lappend ::vias($r,lower,$top) $xt

    set xb [expr {$flip ? $x0 + $size - $w - 1.2 : $x0 + $w + 1.2}]
    set ytrack $::track($r,lower,$bottom)
    vline m3 $xb [expr {$platetop - 0.5}] $ytrack 0.2
    via2 $xb $ytrack
    lappend ::vias($r,lower,$bottom) $xb
}

proc draw_rows {} {
    global rowlist device capacitor xmin xmax wellrim
    set xmin 0.0
    set xmax 0.0
    for {set r 0} {$r < [llength $rowlist]} {incr r} {
        set row [lindex $rowlist $r]
        dict with row {}
        set start [expr {-$width / 2.0}]
        set xmin [expr {min($xmin, $start)}]
        set xmax [expr {max($xmax, $start + $width)}]
        set previous ""
        foreach unit $units offset $offsets {
            if {$unit eq "gap"} { set previous ""; continue }
            set x [expr {$start + $offset}]
            if {[dict exists $capacitor $unit]} {
                set flip [expr {$x + ([dict get $capacitor $unit w] + 1.86) / 2.0 > 0.001}]
                place_capacitor $unit $x $bottom $r $flip
                continue
            }
            set flip [expr {$x + [ring_width $unit] / 2.0 > 0.001}]
            place_unit x${name}_[incr index($name)] $unit $x $bottom $top $r $gates $bulk $flip

            # Wells of neighbouring rings that are not shared are joined,
            # since two wells closer than 1.27 um must merge.
            set height [ring_height $unit]
            set model [dict get $device $unit model]
            if {$previous ne "" && [string match pfet* $model] && $x > $previousend} {
                set joined [expr {max($height, $previousheight)}]
                if {$gates eq "top"} {
                    set y1 $bottom
                } else {
                    set y1 [expr {$top - $joined}]
                }
                rect nwell $previousend [expr {$y1 - $wellrim}] $x [expr {$y1 + $joined + $wellrim}]
            }
            set previous $unit
            set previousend [expr {$x + [ring_width $unit]}]
            set previousheight $height
        }
    }
}

# --------------------------------------------------------------------------
# Trunks
# --------------------------------------------------------------------------
# A metal3 trunk for every net with more than one track, and for every
# port. Every trunk has a mirror image across the centre line: a pair's
# nets face each other, and any other net has a trunk on each side.
# Trunks share columns where their spans do not overlap.
proc draw_trunks {} {
    global track vias pairs ports xmin xmax trunkgap trunkpitch trunk
    set spans [dict create]
    foreach key [array names track] {
        lassign [split $key ,] channel group net
        if {[llength $vias($key)] == 0} continue
        dict lappend spans $net $track($key)
    }

    # span of each net that needs a trunk
    set need [dict create]
    dict for {net ys} $spans {
        if {[llength $ys] < 2 && $net ni $ports} continue
        set low [expr {min([tcl::mathfunc::min {*}$ys], [tcl::mathfunc::max {*}$ys] - 2.0)}]
        dict set need $net [list $low [tcl::mathfunc::max {*}$ys]]
    }

    # pairs first, for the inner columns in the order given
    set order {}
    foreach {pnet nnet} $pairs {
        if {[dict exists $need $pnet] && [dict exists $need $nnet]} { lappend order $pnet $nnet }
    }
    set others {}
    dict for {net span} $need {
        if {$net ni $order} { lappend others [list $net {*}$span] }
    }
    foreach item [lsort -real -decreasing -index 2 $others] {
        lappend order [lindex $item 0] [lindex $item 0]
    }

    set trunk [dict create]
    set ends {}
    foreach {pnet nnet} $order {
        lassign [dict get $need $pnet] plow phigh
        lassign [dict get $need $nnet] nlow nhigh
        set low [expr {min($plow, $nlow)}]
        set high [expr {max($phigh, $nhigh)}]
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] > $high + 1.5} break
        }
        if {$k == [llength $ends]} { lappend ends 0 }
        lset ends $k $low
        dict lappend trunk $pnet [list [expr {$xmax + $trunkgap + $k * $trunkpitch}] $plow $phigh]
        dict lappend trunk $nnet [list [expr {$xmin - $trunkgap - $k * $trunkpitch}] $nlow $nhigh]
    }

    foreach key [array names track] {
        lassign [split $key ,] channel group net
        set xs $vias($key)
        if {[llength $xs] == 0} continue
        set y $track($key)
        if {[dict exists $trunk $net]} {
            foreach span [dict get $trunk $net] {
                set xt [lindex $span 0]
                via2 $xt $y
                lappend xs $xt
            }
        }
        hline m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.13
    }

    dict for {net spans} $trunk {
        foreach span $spans {
            lassign $span x low high
            vline m3 $x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.2
        }
    }
}

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------
# A port sits on the first trunk of its net. A port with no device (ph2b)
# gets a labelled pad of its own.
proc draw_ports {} {
    global trunk ports xmax trunkpitch
    set spare $xmax
    dict for {net spans} $trunk {
        foreach span $spans { set spare [expr {max($spare, [lindex $span 0])}] }
    }
    set spare [expr {$spare + 2 * $trunkpitch}]
    foreach net $ports {
        if {[dict exists $trunk $net]} {
            lassign [lindex [dict get $trunk $net] 0] x low high
            set y [expr {$high + 0.3}]
        } else {
            set x $spare
            set y 0.0
            vline m3 $x -2.0 $y 0.2
        }
        rect m3 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] $y
        label $net c metal3
        port make
    }
}

# --------------------------------------------------------------------------
# Whole block
# --------------------------------------------------------------------------
# The top cell must be loaded and a box set before the first generator
# call, or the generators place nothing and report no error.
proc draw_block {cell} {
    read_tables
    plan_rows
    plan_channels
    load $cell
    snap internal
    drc off
    box values 0 0 0 0
    draw_rows
    draw_trunks
    draw_ports
}
