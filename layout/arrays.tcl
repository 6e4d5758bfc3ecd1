# ==========================================================================
# arrays.tcl    mirrored capacitor arrays, switch rows and trunks
# ==========================================================================

# --------------------------------------------------------------------------
# Twin nets
# --------------------------------------------------------------------------
# ::twins lists the pairs whose names do not end in _p and _n.
proc twin {net} {
    foreach {a b} $::twins {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    if {[string match *_p $net]} { return [string range $net 0 end-2]_n }
    return $net
}

proc half_nets {half nets} {
    if {$half eq "p"} { return $nets }
    lmap net $nets { twin $net }
}

proc half_spec {half spec keys} {
    if {$half eq "n"} {
        foreach key $keys { dict set spec $key [twin [dict get $spec $key]] }
    }
    return $spec
}

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
# The first unit of the table gives the plate of the main array.
proc array_units {columns} {
    global units unit unitgap platewidth plateheight arraywidth arrayleft
    set unit [dict create]
    foreach {name w l top bottom} $units {
        dict set unit $name [dict create w $w l $l top $top bottom $bottom \
            width [expr {$w + 1.86}] height [expr {$l + 0.4}]]
    }
    set first [lindex $units 0]
    set platewidth  [dict get $unit $first width]
    set plateheight [dict get $unit $first height]
    set arraywidth  [expr {$columns * $platewidth + ($columns - 1) * $unitgap}]
    set arrayleft   [expr {-$arraywidth / 2.0}]
}

proc channel_height {count} {
    expr {2 * $::tabmargin + ($count - 1) * $::tabpitch}
}

# Each switch is drawn as its pfet and nfet side by side, and every other
# switch is turned round so that like devices meet. The row sits above
# the strip tracks, which lie above the array.
proc switch_row {arraytop} {
    global switches finger length polycont ringgap typegap striptracks pitch \
        margin arraygap order offsets rowwidth rowheight rowbottom rowtop rowleft

    # device table
    set devices {}
    foreach {name wn wp a b en enb} $switches {
        foreach {model total gate} [list pfet_01v8_lvt $wp $enb nfet_01v8_lvt $wn $en] {
            set w [expr {min($total, [dict get $finger $model])}]
            set nf [expr {int(round($total / $w))}]
            set l [dict get $length $model]
            set bulk [expr {[string match pfet* $model] ? "vdd" : "vss"}]
            lappend devices [dict create switch $name model $model \
                w $w l $l nf $nf d $a g $gate s $b bulk $bulk \
                pitch [expr {$l + 0.29}] \
                ringwidth [expr {($nf - 1) * ($l + 0.29) + $l + 1.43}] \
                ringheight [expr {$w + [dict get $polycont $model] + 0.985}]]
        }
    }

    # order
    set order {}
    set k 0
    foreach {p n} $devices {
        if {$k % 2} { lappend order $n $p } else { lappend order $p $n }
        incr k
    }

    # offsets
    set rowwidth 0.0
    set rowheight 0.0
    set previous ""
    set offsets {}
    foreach device $order {
        set model [dict get $device model]
        if {$previous ne ""} {
            set rowwidth [expr {$rowwidth + ($model eq $previous ? $ringgap : $typegap)}]
        }
        lappend offsets $rowwidth
        set rowwidth [expr {$rowwidth + [dict get $device ringwidth]}]
        set rowheight [expr {max($rowheight, [dict get $device ringheight])}]
        set previous $model
    }

    set rowbottom [expr {$arraytop + $arraygap + ([llength $striptracks] - 1) * $pitch + $margin}]
    set rowtop    [expr {$rowbottom + $rowheight}]
    set rowleft   [expr {-$rowwidth / 2.0}]
}

# --------------------------------------------------------------------------
# Channels
# --------------------------------------------------------------------------
# track($channel,$net) holds the height of a track and vias() the x of its
# vias; layer() the metal of a channel.
proc add_channel {channel layer nets first step} {
    set ::layer($channel) $layer
    set y $first
    foreach net $nets {
        set ::track($channel,$net) $y
        set ::vias($channel,$net) {}
        set y [expr {$y + $step}]
    }
}

proc switch_channels {sign half} {
    global gatetracks striptracks rowtop rowbottom margin pitch
    add_channel ${half}gate  m2 [half_nets $half $gatetracks] \
        [expr {$sign * ($rowtop + $margin)}] [expr {$sign * $pitch}]
    add_channel ${half}strip m2 [half_nets $half $striptracks] \
        [expr {$sign * ($rowbottom - $margin)}] [expr {-$sign * $pitch}]
}

# --------------------------------------------------------------------------
# Wiring helpers
# --------------------------------------------------------------------------
# A strip or stub of metal1 runs from y0 to the track of its net, where a
# via to metal2 is placed.
proc to_track {channel net x y0} {
    track_stub $channel,$net $x $y0
}

# A plate tab leaves the plate edge at y0 towards dir (1 up, -1 down), and
# crosses the metal4 tracks on metal3. The top plate steps down to metal3
# 1.4 um past the plate edge, since other metal3 must keep 1.2 um from a
# bottom plate and 1.34 um from the MIM layer.
proc plate_tab {channel net x y0 dir plate} {
    set key $channel,$net
    set y $::track($key)
    set start $y0
    if {$plate eq "top"} {
        set start [expr {$y0 + $dir * $::tabdrop}]
        vline m4 $x [expr {$y0 - $dir * 0.6}] [expr {$start + $dir * 0.2}] 0.2
        via3 $x $start
    }
    vline m3 $x $start $y 0.2
    via3 $x $y
    lappend ::vias($key) $x
}

# --------------------------------------------------------------------------
# Units
# --------------------------------------------------------------------------
# The cell is loaded and a box set before the first generator call, since
# the generators place nothing in Magic's unnamed cell.
proc open_cell {name} {
    load $name
    snap internal
    drc off
    box values 0 0 0 0
}

proc place_device {inst spec x0 bottom top gates gatechannel stripchannel} {
    dict with spec {}
    set y0 [expr {$gates eq "top" ? $bottom : $top - $ringheight}]
    set placed [device_unit $inst $model $w $l $nf $pitch [dict get $::polycont $model] \
                    $x0 $y0 $gates]
    dict with placed {}

    # source and drain strips
    for {set j 0} {$j <= $nf} {incr j} {
        to_track $stripchannel [expr {$j % 2 ? $d : $s}] [lindex $strips $j] $edge
    }

    # one gate stub to the track
    to_track $gatechannel $g [expr {($nf % 2) ? $centre : $centre + $pitch / 2.0}] $gate

    # guard ring sides to the bulk track
    foreach x $sides {
        to_track $stripchannel $bulk $x $inner
    }
}

proc place_plate {inst spec x0 y0 dir channel offsets} {
    dict with spec {}
    box values [i $x0] [i $y0] [i $x0] [i $y0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l
    set edge [expr {$dir > 0 ? $y0 + $height : $y0}]
    lassign $offsets topx bottomx
    plate_tab $channel $top    [expr {$x0 + $topx}]    $edge $dir top
    plate_tab $channel $bottom [expr {$x0 + $bottomx}] $edge $dir bottom
}

proc draw_switches {} {
    global order offsets rowbottom rowtop rowleft wellrim
    foreach sign {1 -1} half {p n} {
        set gates [expr {$sign > 0 ? "top" : "bottom"}]
        set bottom [expr {$sign > 0 ? $rowbottom : -$rowtop}]
        set top    [expr {$sign > 0 ? $rowtop : -$rowbottom}]
        set previous ""
        foreach device $order offset $offsets {
            set spec [half_spec $half $device {switch d g s}]
            set inst [dict get $spec switch]_[string range [dict get $spec model] 0 3]
            set x [expr {$rowleft + $offset}]
            place_device $inst $spec $x $bottom $top $gates ${half}gate ${half}strip

            # Wells of neighbouring pfet rings are joined, since two wells
            # closer than 1.27 um must merge.
            set height [dict get $spec ringheight]
            if {$previous ne "" && [string match pfet* [dict get $spec model]]
                && [string match pfet* [dict get $previous model]]} {
                set joined [expr {max($height, [dict get $previous ringheight])}]
                set y1 [expr {$gates eq "top" ? $bottom : $top - $joined}]
                rect nwell $previousend [expr {$y1 - $wellrim}] $x [expr {$y1 + $joined + $wellrim}]
            }
            set previous $spec
            set previousend [expr {$x + [dict get $spec ringwidth]}]
        }
    }
}

# One row of the array in one half. ::names gives the instance prefix of
# each unit, and ::count numbers the instances of a prefix in each half.
proc draw_array_row {sign half row tabs channel unitlist} {
    global rowbase plateheight arrayleft platewidth unitgap names count unit tabx
    set base [dict get $rowbase $row]
    set y0 [expr {$sign > 0 ? $base : -$base - $plateheight}]
    set dir [expr {($tabs eq "up" ? 1 : -1) * $sign}]
    set column 0
    foreach name $unitlist {
        set x0 [expr {$arrayleft + $column * ($platewidth + $unitgap)}]
        set prefix [dict get $names $name]
        set inst x$prefix$half[dict incr count $prefix$half]
        set spec [half_spec $half [dict get $unit $name] {top bottom}]
        place_plate $inst $spec $x0 $y0 $dir $channel [dict get $tabx $tabs]
        incr column
    }
}

# --------------------------------------------------------------------------
# Trunks
# --------------------------------------------------------------------------
# One metal3 trunk for every net with more than one track, and for every
# port, on the left for the clocks and on the right for the rest. A net
# named in two columns gets a trunk in each, both joined to every track of
# the net, and trunk() holds its columns with the labelled one first.
# Every track of a summing node reaches the outermost of their trunks, so
# that the nodes run the same lengths beside their neighbours and cross
# the same trunks.
proc draw_trunks {blockleft blockright {summing {}}} {
    global track vias layer left right ports trunkgap trunkpitch trunk
    set spans [dict create]
    foreach key [array names track] {
        lassign [split $key ,] channel net
        if {[llength $vias($key)] == 0} continue
        dict lappend spans $net $track($key)
    }

    set trunk [dict create]
    foreach side {left right} {
        set column 0
        foreach group [set $side] {
            if {$side eq "left"} {
                set x [expr {$blockleft - $trunkgap - $column * $trunkpitch}]
            } else {
                set x [expr {$blockright + $trunkgap + $column * $trunkpitch}]
            }
            foreach net $group {
                if {![dict exists $spans $net]} { error "$net has no track" }
                set ys [dict get $spans $net]
                set low [tcl::mathfunc::min {*}$ys]
                set high [tcl::mathfunc::max {*}$ys]
                if {$high - $low < 2.0} {
                    set low [expr {$low - 1.0}]
                    set high [expr {$high + 1.0}]
                }
                dict lappend trunk $net [list $x $low $high]
            }
            incr column
        }
    }
    dict for {net ys} $spans {
        if {![dict exists $trunk $net] && ([llength $ys] > 1 || $net in $ports)} {
            error "$net needs a trunk and has no column"
        }
    }

    set reach {}
    foreach net $summing {
        lappend reach [lindex [dict get $trunk $net] 0 0]
    }

    # tracks to their trunks
    foreach key [array names track] {
        lassign [split $key ,] channel net
        set xs $vias($key)
        if {[llength $xs] == 0} continue
        set y $track($key)
        set metal $layer($channel)
        if {[dict exists $trunk $net]} {
            foreach column [dict get $trunk $net] {
                set xt [lindex $column 0]
                if {$metal eq "m2"} { via2 $xt $y } else { via3 $xt $y }
                lappend xs $xt
            }
        }
        if {$net in $summing} { lappend xs [tcl::mathfunc::max {*}$reach] }
        set half [expr {$metal eq "m2" ? 0.13 : 0.15}]
        hline $metal $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $half
    }

    dict for {net columns} $trunk {
        foreach span $columns {
            lassign $span x low high
            vline m3 $x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.2
        }
    }
}

# --------------------------------------------------------------------------
# Ports and node names
# --------------------------------------------------------------------------
# A port label sits at the trunk's outer end; inner nodes are labelled on
# their trunks for the capacitor reader.
proc port_labels {} {
    foreach net $::ports {
        lassign [lindex [dict get $::trunk $net] 0] x low high
        if {$high > 0} {
            rect m3 [expr {$x - 0.2}] [expr {$high - 0.7}] [expr {$x + 0.2}] [expr {$high + 0.3}]
        } else {
            rect m3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$low + 0.7}]
        }
        label $net c metal3
        port make
    }
}

proc node_labels {} {
    dict for {net columns} $::trunk {
        if {$net in $::ports} continue
        lassign [lindex $columns 0] x low high
        set y [expr {($low + $high) / 2.0}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
        label $net c metal3
    }
}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------
proc write_cell {name} {
    select top cell
    puts "$name bounding box [box size]"
    file mkdir build/layout
    gds write build/layout/$name.gds
    quit -noprompt
}
