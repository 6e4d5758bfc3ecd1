# ==========================================================================
# sc_integrator1.tcl    drawn first integrator, capacitor array and switches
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
    xinput_p      8    16   inp                sample_bottom_p     ph1d   ph1db
    xrefp_p       4    8    vrefp              sample_bottom_p     selp   selpb
    xrefn_p       4    8    vrefn              sample_bottom_p     seln   selnb
    xres_x2_p     1    2    x2p                resonator_bottom_p  ph1d   ph1db
    xres_cmo_p    1    2    cmo                resonator_bottom_p  ph2d   ph2db
    xtop_cm_p     8    16   sample_top_p       cmi                 ph1    ph1b
    xres_cm_p     1    2    resonator_top_p    cmi                 ph1    ph1b
    xreset_out_a  4    8    outp               outn                reset  resetb
    xreset_cmp    2    4    ota_inp            cmi                 reset  resetb
    xreset_in_a   1    2    ota_inp            ota_inn             reset  resetb
    xres_vg_p     1    2    resonator_top_p    ota_inp             ph2    ph2b
    xtop_vg_p     8    16   sample_top_p       ota_inn             ph2    ph2b
}

# Widest finger of each type, wider devices take more. Minimum-length
# nfets stay single, because the generator alternates the gate contacts of
# their fingers top and bottom.
set finger {nfet_01v8_lvt 8 pfet_01v8_lvt 8}
set length {nfet_01v8_lvt 0.15 pfet_01v8_lvt 0.35}

# --------------------------------------------------------------------------
# Capacitor array of the positive half
# --------------------------------------------------------------------------
# Rows from the outer edge to the centre line. Cs1 sits in the middle
# column of both rows, so Cs1 and Ci1 of a half share one centroid. The
# outer row and the end columns are dummies.

#   unit     w       l       top              bottom
set units {
    ci       22.21   22.21   ota_inp          outn
    cs       22.21   22.21   sample_top_p     sample_bottom_p
    dummy    22.21   22.21   vss              vss
    cg       2.38    2.38    resonator_top_p  resonator_bottom_p
    cgdummy  2.38    2.38    vss              vss
}

#   row     tabs   units from left to right
set array {
    edge    down   {dummy dummy dummy dummy dummy dummy dummy}
    outer   down   {dummy ci    ci    cs    ci    ci    dummy}
    inner   up     {dummy ci    ci    cs    ci    ci    dummy}
}

# --------------------------------------------------------------------------
# Channels of the positive half
# --------------------------------------------------------------------------
# Tracks from the switch row outward. The summing nodes lie next to the row
# and away from the references, with the supplies between them.
set gatetracks   {ph2 ph2b reset resetb ph1 ph1b ph2d ph2db ph1d ph1db
                  selp selpb seln selnb}
set striptracks  {ota_inp ota_inn sample_top_p resonator_top_p outn outp
                  vdd vss cmi cmo resonator_bottom_p x2p sample_bottom_p
                  vrefn vrefp inp}

# The resonator's tracks lie at opposite sides of the array channel, since
# any coupling between them adds to the 25.6 fF of Cg.
set arraytracks  {resonator_top_p vss sample_bottom_p sample_top_p ota_inp outn
                  resonator_bottom_p}
set edgetracks   {vss}

# Trunk columns from the block outward; nets of one column never overlap.
# Each summing node and each output runs between vss and vdd, so the
# supplies take more than one column and the twins of every pair see the
# same neighbours. No output trunk lies beside a resonator or cmi trunk,
# because the output that did coupled 16 fF into cmi against 0.3 fF from
# its twin.
set left  {ph2 ph2b reset resetb ph1 ph1b ph2d ph2db ph1d ph1db
           selp selpb seln selnb}
set right {vss ota_inp vdd ota_inn vss {sample_top_p sample_top_n}
           {resonator_top_p resonator_top_n} vss outn vdd outp vss cmi cmo
           {resonator_bottom_p resonator_bottom_n} {x2p x2n}
           {sample_bottom_p sample_bottom_n} vrefn vrefp {inp inn}}

set ports {inp inn vrefp vrefn cmi cmo x2p x2n ota_inp ota_inn outp outn
           ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb
           reset resetb vdd vss}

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
set cggap       1.5     ;# array to the resonator capacitor
set trunkpitch  0.8     ;# metal3 trunk pitch
set trunkgap    1.5     ;# block edge to the first trunk

set polycont {nfet_01v8_lvt 0.275 pfet_01v8_lvt 0.325}

# tab offsets from the plate's left edge, by direction
set tabx {down {7.0 9.0} up {15.0 17.0}}
set smalltabx {1.39 3.0}

source layout/geometry.tcl

# --------------------------------------------------------------------------
# Twin nets
# --------------------------------------------------------------------------
proc twin {net} {
    set pairs {inp inn ota_inp ota_inn outp outn x2p x2n selp seln selpb selnb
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
set outerbottom [expr {$innerbottom + $plateheight + [channel_height [llength $arraytracks]]}]
set edgebottom  [expr {$outerbottom + $plateheight + [channel_height [llength $edgetracks]]}]
set arraytop    [expr {$edgebottom + $plateheight}]
set rowbase     [dict create edge $edgebottom outer $outerbottom inner $innerbottom]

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
        [expr {$sign * ($outerbottom - $tabmargin)}] [expr {-$sign * $tabpitch}]
    add_channel ${half}edge  m4 [half_nets $half $edgetracks] \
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
load sc_integrator1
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
set names {ci ci1 cs cs1 dummy dummy}
foreach sign {1 -1} half {p n} {
    foreach {row tabs unitlist} $array {
        set base [dict get $rowbase $row]
        set y0 [expr {$sign > 0 ? $base : -$base - $plateheight}]
        set channel [expr {$row eq "edge" ? "${half}edge" : "${half}array"}]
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

    # Resonator units beside the outer row, their dummy beyond them
    set y0 [expr {$sign > 0 ? $outerbottom : -$outerbottom - [dict get $unit cg height]}]
    foreach name {cg cg cgdummy} step {0 1 2} {
        set spec [half_spec $half [dict get $unit $name] {top bottom}]
        set x0 [expr {$arrayleft + $arraywidth + $cggap + $step * ([dict get $unit cg width] + $unitgap)}]
        place_plate x$name$half$step $spec $x0 $y0 [expr {-$sign}] ${half}array $smalltabx
    }
}
set blockright [expr {max($rowleft + $rowwidth, $x0 + [dict get $unit cgdummy width])}]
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

# A net named in two columns gets a trunk in each, both joined to every
# track of the net; its port label sits on the first.
set trunk [dict create]
set extra {}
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
            if {[dict exists $trunk $net]} {
                lappend extra $net [list $x $low $high]
            } else {
                dict set trunk $net [list $x $low $high]
            }
        }
        incr column
    }
}
dict for {net ys} $spans {
    if {![dict exists $trunk $net] && ([llength $ys] > 1 || $net in $ports)} {
        error "$net needs a trunk and has no column"
    }
}

foreach key [array names track] {
    lassign [split $key ,] channel net
    set xs $vias($key)
    if {[llength $xs] == 0} continue
    set y $track($key)
    set metal $layer($channel)
    set spansofnet {}
    if {[dict exists $trunk $net]} { lappend spansofnet [dict get $trunk $net] }
    foreach {name span} $extra {
        if {$name eq $net} { lappend spansofnet $span }
    }
    foreach span $spansofnet {
        set xt [lindex $span 0]
        if {$metal eq "m2"} { via2 $xt $y } else { via3 $xt $y }
        lappend xs $xt
    }
    set half [expr {$metal eq "m2" ? 0.13 : 0.15}]
    hline $metal $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $half
}

foreach span [concat [dict values $trunk] [lmap {name span} $extra {set span}]] {
    lassign $span x low high
    vline m3 $x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.2
}

# --------------------------------------------------------------------------
# Ports and node names
# --------------------------------------------------------------------------
# A port label sits at the trunk's outer end; inner nodes are labelled on
# their trunks for the capacitor reader.
foreach net $ports {
    lassign [dict get $trunk $net] x low high
    if {$high > 0} {
        rect m3 [expr {$x - 0.2}] [expr {$high - 0.7}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    } else {
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$low + 0.7}]
    }
    label $net c metal3
    port make
}
dict for {net span} $trunk {
    if {$net in $ports} continue
    lassign $span x low high
    set y [expr {($low + $high) / 2.0}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    label $net c metal3
}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------
select top cell
puts "sc_integrator1 bounding box [box size]"
file mkdir build/layout
gds write build/layout/sc_integrator1.gds
quit -noprompt
