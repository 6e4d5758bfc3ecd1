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
source layout/arrays.tcl

# --------------------------------------------------------------------------
# Twin nets
# --------------------------------------------------------------------------
set twins {x1p x1n ota_inp ota_inn outp outn
           xreset_out_a xreset_out_b xreset_in_a xreset_in_b
           xreset_cmp xreset_cmn}

# --------------------------------------------------------------------------
# Floorplan of the positive half
# --------------------------------------------------------------------------
# Heights above the centre line; the negative half takes the same with the
# sign turned.
array_units [llength [lindex $array 2]]

set innerbottom [expr {$axisgap / 2.0}]
set edgebottom  [expr {$innerbottom + $plateheight + [channel_height [llength $arraytracks]]}]
set arraytop    [expr {$edgebottom + $plateheight}]
set rowbase     [dict create edge $edgebottom inner $innerbottom]

switch_row $arraytop

foreach sign {1 -1} half {p n} {
    switch_channels $sign $half
    add_channel ${half}array m4 [half_nets $half $arraytracks] \
        [expr {$sign * ($edgebottom - $tabmargin)}] [expr {-$sign * $tabpitch}]
}

# --------------------------------------------------------------------------
# Units
# --------------------------------------------------------------------------
open_cell sc_integrator2
draw_switches

# Capacitor array
set names {ci ci2 cs cs2 dummy dummy}
foreach sign {1 -1} half {p n} {
    foreach {row tabs unitlist} $array {
        draw_array_row $sign $half $row $tabs ${half}array $unitlist
    }
}
set blockright [expr {max($rowleft + $rowwidth, $arrayleft + $arraywidth)}]
set blockleft  [expr {min($rowleft, $arrayleft)}]

# --------------------------------------------------------------------------
# Trunks, ports and output
# --------------------------------------------------------------------------
draw_trunks $blockleft $blockright {ota_inp ota_inn}
port_labels
node_labels
write_cell sc_integrator2
