# ==========================================================================
# comparator.tcl    drawn StrongARM comparator with hold latch
# ==========================================================================

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------
#   device     model           w      l     nf  units  drain    gate      source
set devices {
    input_p    nfet_01v8_lvt   1      0.3   1   4      integ_p  inp       tail
    input_n    nfet_01v8_lvt   1      0.3   1   4      integ_n  inn       tail
    dpair      nfet_01v8_lvt   1      0.3   1   2      vss      vss       vss
    tail       nfet_01v8       1      0.15  1   2      tail     strobe_i  vss
    dtail      nfet_01v8       1      0.15  1   2      vss      vss       vss
    cross_np   nfet_01v8       1      0.15  1   1      latch_p  latch_n   integ_p
    cross_nn   nfet_01v8       1      0.15  1   1      latch_n  latch_p   integ_n
    dcross     nfet_01v8       1      0.15  1   2      vss      vss       vss
    cross_pp   pfet_01v8       1      0.15  1   1      latch_p  latch_n   vdd
    cross_pn   pfet_01v8       1      0.15  1   1      latch_n  latch_p   vdd
    reset_lp   pfet_01v8       0.42   0.15  1   1      latch_p  strobe_i  vdd
    reset_ln   pfet_01v8       0.42   0.15  1   1      latch_n  strobe_i  vdd
    reset_ip   pfet_01v8       0.42   0.15  1   1      integ_p  strobe_i  vdd
    reset_in   pfet_01v8       0.42   0.15  1   1      integ_n  strobe_i  vdd
    win_pp     pfet_01v8       0.84   0.15  1   1      win_p    latch_p   vdd
    win_np     pfet_01v8       0.84   0.15  1   1      win_n    latch_n   vdd
    win_pn     nfet_01v8       1.68   0.15  1   1      win_p    latch_p   vss
    win_nn     nfet_01v8       1.68   0.15  1   1      win_n    latch_n   vss
    setp_na    nfet_01v8       0.84   0.15  1   1      set_p    win_p     set_ps
    setp_nb    nfet_01v8       0.84   0.15  1   1      set_ps   strobe    vss
    setn_na    nfet_01v8       0.84   0.15  1   1      set_n    win_n     set_ns
    setn_nb    nfet_01v8       0.84   0.15  1   1      set_ns   strobe    vss
    setp_pa    pfet_01v8       0.84   0.15  1   1      set_p    win_p     vdd
    setp_pb    pfet_01v8       0.84   0.15  1   1      set_p    strobe    vdd
    setn_pa    pfet_01v8       0.84   0.15  1   1      set_n    win_n     vdd
    setn_pb    pfet_01v8       0.84   0.15  1   1      set_n    strobe    vdd
    hold_pr    pfet_01v8       1.68   0.15  1   1      hold_u   hold_reset vdd
    hold_pa    pfet_01v8       1.68   0.15  1   1      hold     set_p     hold_u
    hold_pb    pfet_01v8       1.68   0.15  1   1      hold     hold_b    hold_u
    holdb_pr   pfet_01v8       1.68   0.15  1   1      holdb_u  vss       vdd
    holdb_pa   pfet_01v8       1.68   0.15  1   1      hold_b   set_n     holdb_u
    holdb_pb   pfet_01v8       1.68   0.15  1   1      hold_b   hold      holdb_u
    hold_na    nfet_01v8       1.68   0.15  1   1      hold     set_p     hold_s
    hold_nb    nfet_01v8       1.68   0.15  1   1      hold_s   hold_b    vss
    hold_nr    nfet_01v8       0.84   0.15  1   1      hold     hold_reset vss
    holdb_na   nfet_01v8       1.68   0.15  1   1      hold_b   set_n     holdb_s
    holdb_nb   nfet_01v8       1.68   0.15  1   1      holdb_s  hold      vss
    holdb_nr   nfet_01v8       0.84   0.15  1   1      hold_b   vss       vss
    d_n        nfet_01v8       0.84   0.15  1   1      d        hold_b    vss
    db_n       nfet_01v8       0.84   0.15  1   1      db       hold      vss
    d_p        pfet_01v8       1.68   0.15  1   1      d        hold_b    vdd
    db_p       pfet_01v8       1.68   0.15  1   1      db       hold      vdd
    stb_b_p    pfet_01v8       0.84   0.15  1   2      strobe_b strobe    vdd
    stb_i_p    pfet_01v8       1.68   0.15  1   2      strobe_i strobe_b  vdd
    stb_b_n    nfet_01v8       0.84   0.15  1   1      strobe_b strobe    vss
    stb_i_n    nfet_01v8       0.84   0.15  1   2      strobe_i strobe_b  vss
    rel_pa     pfet_01v8       0.84   0.15  1   1      rel_m    reset     vdd
    rel_pb     pfet_01v8       0.84   0.15  1   1      rel_n    hold_reset rel_m
    rel_pc     pfet_01v8       0.84   0.15  1   1      rel_n    strobe    rel_m
    rel_ip     pfet_01v8       1.68   0.15  1   1      hold_reset rel_n   vdd
    rel_na     nfet_01v8       0.42   0.15  1   1      rel_n    reset     vss
    rel_nb     nfet_01v8       0.84   0.15  1   1      rel_n    hold_reset rel_s
    rel_nc     nfet_01v8       0.84   0.15  1   1      rel_s    strobe    vss
    rel_in     nfet_01v8       0.84   0.15  1   1      hold_reset rel_n   vss
}
set capacitors {}

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
# Rows from the top, which faces the summer plates. The input pair is ABBA
# twice over, on one centroid with a dummy at each end, and its gates leave
# on the top edge. The p half
# lies left of the centre line and the n half right, as its mirror image,
# from the latch down to the output drivers. The strobe buffer and the
# ports other than the inputs sit at the bottom edge. The reset release
# gate lies between the hold latch and the output drivers.

#   row   gates   bulk   units from left to right
set rows {
    pair  top     vss    {dpair input_p input_n input_n input_p
                          input_p input_n input_n input_p dpair}
    tail  bottom  vss    {dtail tail tail dtail}
    nx    top     vss    {dcross cross_np cross_nn dcross}
    px    top     vdd    {reset_ip reset_lp cross_pp cross_pn reset_ln reset_in}
    pw    top     vdd    {win_pp win_np}
    nw    top     vss    {win_pn setp_na setp_nb setn_nb setn_na win_nn}
    ps    top     vdd    {setp_pa setp_pb hold_pr hold_pa hold_pb
                          holdb_pb holdb_pa holdb_pr setn_pb setn_pa}
    nh    top     vss    {db_n hold_nr hold_na hold_nb holdb_nb holdb_na holdb_nr d_n}
    pr    top     vdd    {rel_pa rel_pb rel_pc rel_ip}
    nr    top     vss    {rel_na rel_nb rel_nc rel_in}
    po    top     vdd    {db_p stb_i_p stb_b_p stb_b_p stb_i_p d_p}
    nb    top     vss    {stb_i_n stb_b_n stb_i_n}
}

# Mirrored pairs, right net first and innermost first, and the ports
set pairs {latch_n  latch_p
           integ_n  integ_p
           win_n    win_p
           set_n    set_p
           set_ns   set_ps
           hold_b   hold
           holdb_u  hold_u
           holdb_s  hold_s
           d        db
           inn      inp}
set ports {inp inn strobe reset d db vdd vss}

# Inputs leave on the top edge, every other port on the bottom edge.
set top_ports {inp inn}

# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
source layout/rows.tcl

# Each port leaves its first trunk on metal4 for its edge of the block,
# one channel beyond the outermost track, where it is labelled. Metal4
# passes over the trunks that share the port's column.
proc draw_edge_ports {} {
    global trunk track ports top_ports margin
    set ys {}
    foreach key [array names track] { lappend ys $track($key) }
    set ytop [expr {[tcl::mathfunc::max {*}$ys] + $margin}]
    set ybottom [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
    foreach net $ports {
        lassign [lindex [dict get $trunk $net] 0] x low high
        if {$net in $top_ports} {
            set yend [expr {$high + 0.1}]
            via3 $x $yend
            vline m4 $x $yend $ytop 0.2
            rect m4 [expr {$x - 0.2}] [expr {$ytop - 1.0}] [expr {$x + 0.2}] $ytop
        } else {
            set yend [expr {$low - 0.1}]
            via3 $x $yend
            vline m4 $x $ybottom $yend 0.2
            rect m4 [expr {$x - 0.2}] $ybottom [expr {$x + 0.2}] [expr {$ybottom + 1.0}]
        }
        label $net c metal4
        port make
    }
}

read_tables
plan_rows
plan_channels
load comparator
snap internal
drc off
box values 0 0 0 0
draw_rows
draw_trunks
draw_edge_ports

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------
select top cell
puts "comparator bounding box [box size]"
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
