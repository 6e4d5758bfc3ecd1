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
source layout/arrays.tcl

# --------------------------------------------------------------------------
# Twin nets
# --------------------------------------------------------------------------
set twins {inp inn ota_inp ota_inn outp outn x2p x2n selp seln selpb selnb
           xreset_out_a xreset_out_b xreset_in_a xreset_in_b
           xreset_cmp xreset_cmn}

# --------------------------------------------------------------------------
# Floorplan of the positive half
# --------------------------------------------------------------------------
# Heights above the centre line; the negative half takes the same with the
# sign turned.
array_units [llength [lindex $array 2]]

set innerbottom [expr {$axisgap / 2.0}]
set outerbottom [expr {$innerbottom + $plateheight + [channel_height [llength $arraytracks]]}]
set edgebottom  [expr {$outerbottom + $plateheight + [channel_height [llength $edgetracks]]}]
set arraytop    [expr {$edgebottom + $plateheight}]
set rowbase     [dict create edge $edgebottom outer $outerbottom inner $innerbottom]

switch_row $arraytop

foreach sign {1 -1} half {p n} {
    switch_channels $sign $half
    add_channel ${half}array m4 [half_nets $half $arraytracks] \
        [expr {$sign * ($outerbottom - $tabmargin)}] [expr {-$sign * $tabpitch}]
    add_channel ${half}edge  m4 [half_nets $half $edgetracks] \
        [expr {$sign * ($edgebottom - $tabmargin)}] [expr {-$sign * $tabpitch}]
}

# --------------------------------------------------------------------------
# Units
# --------------------------------------------------------------------------
open_cell sc_integrator1
draw_switches

# Capacitor array
set names {ci ci1 cs cs1 dummy dummy}
foreach sign {1 -1} half {p n} {
    foreach {row tabs unitlist} $array {
        set channel [expr {$row eq "edge" ? "${half}edge" : "${half}array"}]
        draw_array_row $sign $half $row $tabs $channel $unitlist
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
# Trunks, ports and output
# --------------------------------------------------------------------------
draw_trunks $blockleft $blockright
port_labels
node_labels
write_cell sc_integrator1
