# ==========================================================================
# sc_integrator2.tcl    drawn second integrator, capacitor array and switches
# ==========================================================================

# --------------------------------------------------------------------------
# Switches of the positive half
# --------------------------------------------------------------------------
# The negative half is the mirror image about the array's centre line, with
# every net taken to its twin. The reset shorts between the halves are split
# into two equal switches, one in each half, so that both halves see the
# same devices.

#   switch        wn   wp   a                  b                   en     enb
set switches {
    xinput_p      2    4    x1p                sample_bottom_p     ph1d   ph1db
    xcmo_p        2    4    cmo                sample_bottom_p     ph2d   ph2db
    xtop_cm_p     2    4    sample_top_p       cmi                 ph1    ph1b
    xreset_out_a  2    4    outp               outn                reset  resetb
    xreset_cmp    1    2    ota_inp            cmi                 reset  resetb
    xreset_in_a   0.5  1    ota_inp            ota_inn             reset  resetb
    xtop_vg_p     2    4    sample_top_p       ota_inn             ph2    ph2b
}

# Widest finger of each type, wider devices take more. Minimum-length
# nfets stay single, because the generator alternates the gate contacts of
# their fingers top and bottom.
set finger {nfet_01v8_lvt 8 pfet_01v8_lvt 8}
set length {nfet_01v8_lvt 0.15 pfet_01v8_lvt 0.35}

# --------------------------------------------------------------------------
# Capacitor array of the positive half
# --------------------------------------------------------------------------
# Rows from the outer edge to the centre line. Cs2 sits in the middle
# column between two Ci2 units on each side, so Cs2 and Ci2 of a half share
# one centroid. The outer row and the end columns are dummies.

#   unit     w       l       top              bottom
set units {
    ci       7.76    7.76    ota_inp          outn
    cs       7.76    7.76    sample_top_p     sample_bottom_p
    dummy    7.76    7.76    vss              vss
}

#   row     tabs   units from left to right
set array {
    edge    down   {dummy dummy dummy dummy dummy dummy dummy}
    inner   up     {dummy ci    ci    cs    ci    ci    dummy}
}

# --------------------------------------------------------------------------
# Channels of the positive half
# --------------------------------------------------------------------------
# Tracks from the switch row outward. The summing nodes lie next to the row
# and away from x1, with the supplies between them.
set gatetracks   {ph2 ph2b reset resetb ph1 ph1b ph2d ph2db ph1d ph1db}
set striptracks  {ota_inp ota_inn sample_top_p outn outp vdd vss cmi cmo
                  sample_bottom_p x1p}

# One channel between the inner row and the edge row, the dummies' vss next
# to the edge row and the summing node next to the inner row.
set arraytracks  {vss sample_bottom_p outn sample_top_p ota_inp}

# Trunk columns from the block outward; nets of one column never overlap.
# vss takes three columns, so that each summing node has vss on one side
# and vdd on the other, and each output has vss and the top plates.
set left  {ph2 ph2b reset resetb ph1 ph1b ph2d ph2db ph1d ph1db}
set right {vss ota_inp vdd ota_inn vss outn {sample_top_p sample_top_n} outp
           vss cmi cmo {sample_bottom_p sample_bottom_n} {x1p x1n}}

set ports {x1p x1n cmi cmo ota_inp ota_inn outp outn
           ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db reset resetb vdd vss}

# --------------------------------------------------------------------------
# Drawing rules
# --------------------------------------------------------------------------
set pitch       0.5     ;# metal2 track pitch
set margin      0.9     ;# guard ring to the nearest track
set typegap     2.0     ;# between nfet and pfet rings
set ringgap     1.0     ;# between rings of one type
set wellrim     0.265   ;# generator's well beyond the guard ring centre
set unitgap     1.4     ;# between capacitor plates in a row
set axisgap     1.4     ;# between the halves of the array
set tabpitch    0.8     ;# metal4 track pitch in the array
set tabmargin   2.1     ;# plate edge to the nearest metal4 track
set tabdrop     1.4     ;# plate edge to a top plate's via to metal3
set arraygap    1.0     ;# array to the strip tracks
set trunkpitch  0.8     ;# metal3 trunk pitch
set trunkgap    1.5     ;# block edge to the first trunk

set polycont {nfet_01v8_lvt 0.275 pfet_01v8_lvt 0.325}

# tab offsets from the plate's left edge, by direction; the top plate's
# metal4 spans 0.4 to 7.76 um
set tabx {down {2.0 4.0} up {5.2 7.2}}

source layout/geometry.tcl

# --------------------------------------------------------------------------
# Twin nets
# --------------------------------------------------------------------------
proc twin {net} {
    set pairs {x1p x1n ota_inp ota_inn outp outn
               xreset_out_a xreset_out_b xreset_in_a xreset_in_b
               xreset_cmp xreset_cmn}
    foreach {a b} $pairs {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    if {[string match *_p $net]} { return [string range $net 0 end-2]_n }
    return $net
}

# --------------------------------------------------------------------------
# Device table
# --------------------------------------------------------------------------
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

# Each switch is drawn as its pfet and nfet side by side, and every other
# switch is turned round so that like devices meet.
set order {}
set k 0
foreach {p n} $devices {
    if {$k % 2} { lappend order $n $p } else { lappend order $p $n }
    incr k
}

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

# --------------------------------------------------------------------------
# Floorplan of the positive half
# --------------------------------------------------------------------------
# Heights above the centre line; the negative half takes the same with the
# sign turned.
set unit [dict create]
foreach {name w l top bottom} $units {
    dict set unit $name [dict create w $w l $l top $top bottom $bottom \
        width [expr {$w + 1.86}] height [expr {$l + 0.4}]]
}
set platewidth  [dict get $unit ci width]
set plateheight [dict get $unit ci height]
set columns     [llength [lindex $array 2]]
set arraywidth  [expr {$columns * $platewidth + ($columns - 1) * $unitgap}]
set arrayleft   [expr {-$arraywidth / 2.0}]

proc channel_height {count} {
    expr {2 * $::tabmargin + ($count - 1) * $::tabpitch}
}

set innerbottom [expr {$axisgap / 2.0}]
set edgebottom  [expr {$innerbottom + $plateheight + [channel_height [llength $arraytracks]]}]
set arraytop    [expr {$edgebottom + $plateheight}]
set rowbase     [dict create edge $edgebottom inner $innerbottom]

set rowbottom [expr {$arraytop + $arraygap + ([llength $striptracks] - 1) * $pitch + $margin}]
set rowtop    [expr {$rowbottom + $rowheight}]
set rowleft   [expr {-$rowwidth / 2.0}]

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

foreach sign {1 -1} half {p n} {
    add_channel ${half}gate  m2 [half_nets $half $gatetracks] \
        [expr {$sign * ($rowtop + $margin)}] [expr {$sign * $pitch}]
    add_channel ${half}strip m2 [half_nets $half $striptracks] \
        [expr {$sign * ($rowbottom - $margin)}] [expr {-$sign * $pitch}]
    add_channel ${half}array m4 [half_nets $half $arraytracks] \
        [expr {$sign * ($edgebottom - $tabmargin)}] [expr {-$sign * $tabpitch}]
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
load sc_integrator2
snap internal
drc off
box values 0 0 0 0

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

# Switch rows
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

# Capacitor array
set count [dict create]
set names {ci ci2 cs cs2 dummy dummy}
foreach sign {1 -1} half {p n} {
    foreach {row tabs unitlist} $array {
        set base [dict get $rowbase $row]
        set y0 [expr {$sign > 0 ? $base : -$base - $plateheight}]
        set channel ${half}array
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
}
set blockright [expr {max($rowleft + $rowwidth, $arrayleft + $arraywidth)}]
set blockleft  [expr {min($rowleft, $arrayleft)}]

# --------------------------------------------------------------------------
# Trunks
# --------------------------------------------------------------------------
# One metal3 trunk for every net with more than one track, and for every
# port, on the left for the clocks and on the right for the rest.
set spans [dict create]
foreach key [array names track] {
    lassign [split $key ,] channel net
    if {[llength $vias($key)] == 0} continue
    dict lappend spans $net $track($key)
}

# trunk() holds a list of columns for each net, the first one labelled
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

# Every summing-node track reaches the outer of the two summing-node
# trunks, so that both nodes run the same lengths beside their neighbours
# and cross the same trunks.
set summing {ota_inp ota_inn}
set summingreach [tcl::mathfunc::max {*}[lmap net $summing {
    lindex [dict get $trunk $net] 0 0}]]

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
    if {$net in $summing} { lappend xs $summingreach }
    set half [expr {$metal eq "m2" ? 0.13 : 0.15}]
    hline $metal $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $half
}

dict for {net columns} $trunk {
    foreach span $columns {
        lassign $span x low high
        vline m3 $x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.2
    }
}

# --------------------------------------------------------------------------
# Ports and node names
# --------------------------------------------------------------------------
# A port label sits at the trunk's outer end; inner nodes are labelled on
# their trunks for the capacitor reader.
foreach net $ports {
    lassign [lindex [dict get $trunk $net] 0] x low high
    if {$high > 0} {
        rect m3 [expr {$x - 0.2}] [expr {$high - 0.7}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    } else {
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$low + 0.7}]
    }
    label $net c metal3
    port make
}
dict for {net columns} $trunk {
    if {$net in $ports} continue
    lassign [lindex $columns 0] x low high
    set y [expr {($low + $high) / 2.0}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    label $net c metal3
}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------
select top cell
puts "sc_integrator2 bounding box [box size]"
file mkdir build/layout
gds write build/layout/sc_integrator2.gds
quit -noprompt
