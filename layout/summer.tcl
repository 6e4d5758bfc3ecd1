# ==========================================================================
# summer.tcl    drawn feed-forward summer, capacitor array and switches
# ==========================================================================

# --------------------------------------------------------------------------
# Switches of the positive half
# --------------------------------------------------------------------------
# The negative half is the mirror image about the array's centre line, with
# every net taken to its twin. The reset switch sits at the trunk end of the
# row, so that the top plate's strip track stays short.

#   switch        wn   wp   a      b                en     enb
set switches {
    xinput_p      1    2    inp    input_bottom_p   ph1d   ph1db
    xinput_cm_p   1    2    vcm    input_bottom_p   ph2d   ph2db
    xx1_p         2    4    x1p    x1_bottom_p      ph1d   ph1db
    xx1_cm_p      2    4    cmo    x1_bottom_p      ph2d   ph2db
    xx2_p         2    4    x2p    x2_bottom_p      ph1d   ph1db
    xx2_cm_p      2    4    cmo    x2_bottom_p      ph2d   ph2db
    xreset_p      2    4    outp   vcm              ph2    ph2b
}

set finger {nfet_01v8_lvt 8 pfet_01v8_lvt 8}
set length {nfet_01v8_lvt 0.15 pfet_01v8_lvt 0.35}

# --------------------------------------------------------------------------
# Capacitor array of the positive half
# --------------------------------------------------------------------------
# Five rows of five active units, Cu in the middle, C1 in the ring around
# it and C2 in the outer ring, so that the three share one centroid. The
# end columns and the outer row are dummies. Rows are listed from the
# centre line outward, each with the side of its tabs and its channel.

#   unit     w       l       top     bottom
set units {
    cu       3.385   3.385   outp    input_bottom_p
    c1       3.385   3.385   outp    x1_bottom_p
    c2       3.385   3.385   outp    x2_bottom_p
    dummy    3.385   3.385   vss     vss
}

#   row     tabs   channel  units from left to right
set array {
    first   up     near     {dummy c2 c2 c2 c2 c2 dummy}
    second  down   near     {dummy c2 c1 c1 c1 c2 dummy}
    third   up     middle   {dummy c2 c1 cu c1 c2 dummy}
    fourth  down   middle   {dummy c2 c1 c1 c1 c2 dummy}
    fifth   up     far      {dummy c2 c2 c2 c2 c2 dummy}
    edge    down   far      {dummy dummy dummy dummy dummy dummy dummy}
}

# --------------------------------------------------------------------------
# Channels of the positive half
# --------------------------------------------------------------------------
# Array tracks run from the outer row of a channel to the inner one. Any
# coupling from the top plate to the input's bottom plate adds to the 25 fF
# of Cu, so that track is the one next to the Cu row and vss lies between
# it and the top plate.
set gatetracks   {ph2 ph2b ph2d ph2db ph1d ph1db}
set striptracks  {inp input_bottom_p vcm x1p x1_bottom_p cmo x2p x2_bottom_p
                  vdd outp vss}
set channels {
    near     {x1_bottom_p vss outp x2_bottom_p}
    middle   {x2_bottom_p x1_bottom_p outp vss input_bottom_p}
    far      {vss outp x2_bottom_p}
}

# Trunk columns from the block outward; nets of one column never overlap.
# The top plates run between the supplies, away from the input's bottom
# plate.
set left  {ph2 ph2b ph2d ph2db ph1d ph1db}
set right {vss {outp outn} vdd {x2_bottom_p x2_bottom_n} {x1_bottom_p x1_bottom_n}
           cmo {x2p x2n} {x1p x1n} {input_bottom_p input_bottom_n} vcm {inp inn}}

set ports {inp inn x1p x1n x2p x2n outp outn vcm cmo
           ph1d ph1db ph2 ph2b ph2d ph2db vdd vss}

# ph1 and ph1b reach the block but drive nothing in it. Each gets a short
# pin beyond the clock trunks, so that the cell keeps the macro's ports.
set unused {ph1 ph1b}

# --------------------------------------------------------------------------
# Drawing rules
# --------------------------------------------------------------------------
set pitch       0.5     ;# metal2 track pitch
set margin      0.9     ;# guard ring to the nearest track
set typegap     2.0     ;# between nfet and pfet rings
set ringgap     1.0     ;# between rings of one type
set wellrim     0.265   ;# generator's well beyond the guard ring centre
set unitgap     1.4     ;# between capacitor plates
set axisgap     1.4     ;# between the halves of the array
set tabpitch    0.8     ;# metal4 track pitch in the array
set tabmargin   2.1     ;# plate edge to the nearest metal4 track
set tabdrop     1.4     ;# plate edge to a top plate's via to metal3
set arraygap    1.0     ;# array to the strip tracks
set trunkpitch  0.8     ;# metal3 trunk pitch
set trunkgap    1.5     ;# block edge to the first trunk

set polycont {nfet_01v8_lvt 0.275 pfet_01v8_lvt 0.325}

# Tab offsets from the plate's left edge, by direction. Both rows of a
# channel put the top plate's tab in one column, where the two merge, and
# the bottom plates' tabs keep 1.2 um from it and from each other.
set tabx {down {1.7 3.4} up {1.7 5.0}}

source layout/geometry.tcl
source layout/arrays.tcl

# --------------------------------------------------------------------------
# Twin nets
# --------------------------------------------------------------------------
set twins {inp inn outp outn x1p x1n x2p x2n}

# --------------------------------------------------------------------------
# Floorplan of the positive half
# --------------------------------------------------------------------------
# Heights above the centre line; the negative half takes the same with the
# sign turned. A row with its tabs up is followed by its channel, and one
# with its tabs down by the gap to the next row.
array_units [llength [lindex $array 3]]

set rowbase [dict create]
set channeltop [dict create]
set y [expr {$axisgap / 2.0}]
foreach {row tabs channel unitlist} $array {
    dict set rowbase $row $y
    set y [expr {$y + $plateheight}]
    if {$tabs eq "up"} {
        set y [expr {$y + [channel_height [llength [dict get $channels $channel]]]}]
        dict set channeltop $channel $y
    } else {
        set y [expr {$y + $unitgap}]
    }
}
set arraytop [expr {$y - $unitgap}]

switch_row $arraytop

foreach sign {1 -1} half {p n} {
    switch_channels $sign $half
    dict for {channel nets} $channels {
        add_channel $half$channel m4 [half_nets $half $nets] \
            [expr {$sign * ([dict get $channeltop $channel] - $tabmargin)}] \
            [expr {-$sign * $tabpitch}]
    }
}

# --------------------------------------------------------------------------
# Units
# --------------------------------------------------------------------------
open_cell summer
draw_switches

# Capacitor array
set names {cu cu c1 c1 c2 c2 dummy dummy}
foreach sign {1 -1} half {p n} {
    foreach {row tabs channel unitlist} $array {
        draw_array_row $sign $half $row $tabs $half$channel $unitlist
    }
}
set blockright [expr {max($rowleft + $rowwidth, $arrayleft + $arraywidth)}]
set blockleft  [expr {min($rowleft, $arrayleft)}]

# --------------------------------------------------------------------------
# Trunks, ports and output
# --------------------------------------------------------------------------
draw_trunks $blockleft $blockright
port_labels

# pins of the unused clocks beyond the clock trunks
set column [llength $left]
foreach net $unused {
    set x [expr {$blockleft - $trunkgap - $column * $trunkpitch}]
    set high [lindex [dict get $trunk [lindex $left 0]] 0 2]
    rect m3 [expr {$x - 0.2}] [expr {$high - 0.7}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    label $net c metal3
    port make
    incr column
}

node_labels
write_cell summer
