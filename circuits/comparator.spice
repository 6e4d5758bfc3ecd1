* ============================================================================
* comparator.spice: StrongARM comparator with NAND hold latch
* ============================================================================

.subckt comparator inp inn strobe reset d db vdd vss

* ----------------------------------------------------------------------------
* Strobe buffer
* ----------------------------------------------------------------------------

* The latch runs on a buffered copy of the strobe, so that the hold latch
* inputs close on the strobe pin before the precharge starts.
Xstb_b_p   strobe_b strobe   vdd      vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ drives the second stage and its wire
Xstb_b_n   strobe_b strobe   vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 2:1
Xstb_i_p   strobe_i strobe_b vdd      vdd   sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 as=0.974 ad=0.974 ps=7.3   pd=7.3    $ tail and precharge gates and their wire
Xstb_i_n   strobe_i strobe_b vss      vss   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ 2:1

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail switch
Xtail      tail     strobe_i vss      vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ sets integration current

* input pair
* LVT devices keep enough overdrive at the 0.9 V common mode in the ss cold
* corner. At 2/0.15 the offset over mismatch samples was about 15 mV rms,
* so the area is four times that at the same W/L. The width is held there
* because the drains swing rail to rail and kick back into the summer top
* plates.
Xinput_p   integ_p  inp      tail     vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  as=1.16  ad=1.16  ps=8.58  pd=8.58   $ area for offset, W/L of the first cut
Xinput_n   integ_n  inn      tail     vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.3  as=1.16  ad=1.16  ps=8.58  pd=8.58   $ matches input_p

* cross-coupled pair
Xcross_np  latch_p  latch_n  integ_p  vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ regeneration gm
Xcross_nn  latch_n  latch_p  integ_n  vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ matches cross_np
Xcross_pp  latch_p  latch_n  vdd      vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ restores the winning side
Xcross_pn  latch_n  latch_p  vdd      vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ matches cross_pp

* precharge
Xreset_lp  latch_p  strobe_i vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42   $ minimum, half a period to reset
Xreset_ln  latch_n  strobe_i vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42   $ minimum
Xreset_ip  integ_p  strobe_i vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42   $ minimum, clears decision memory
Xreset_in  integ_n  strobe_i vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42   $ minimum

* ----------------------------------------------------------------------------
* Isolation buffers
* ----------------------------------------------------------------------------

* Both latch nodes are buffered before the hold latch. A NAND input loads its
* driver differently in each held state, which gives a memory offset of more
* than a millivolt. Both buffers are in the same state at precharge.
Xwin_pp    win_p    latch_p  vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ weak, low trip point, sized for the wire
Xwin_pn    win_p    latch_p  vss      vss   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ ignores the common-mode dip
Xwin_np    win_n    latch_n  vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ matches win_pp
Xwin_nn    win_n    latch_n  vss      vss   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ matches win_pn

* set_p = nand(win_p, strobe), set_n = nand(win_n, strobe)
* At the start of the precharge the rising latch node pulls the other one
* down through the cross-coupled NMOS while the integration nodes are still
* low. That dip trips its isolation buffer, so the set inputs are gated by
* the strobe pin, which falls one buffer ahead of the precharge.
Xsetp_pa  set_p    win_p    vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ rise of the former inverter
Xsetp_pb  set_p    strobe   vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ same
Xsetp_na  set_p    win_p    set_ps   vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ doubled for the stack
Xsetp_nb  set_ps   strobe   vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ doubled for the stack
Xsetn_pa  set_n    win_n    vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ matches setp_pa
Xsetn_pb  set_n    strobe   vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ matches setp_pb
Xsetn_na  set_n    win_n    set_ns   vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ matches setp_na
Xsetn_nb  set_ns   strobe   vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ matches setp_nb

* ----------------------------------------------------------------------------
* Reset release
* ----------------------------------------------------------------------------

* hold_reset = reset or (hold_reset and strobe)
* The internal reset falls just after a rising CLK edge, while the strobe is
* still high. The hold latch would then take the decision made during the
* reset at once, and D would change in the CLK-high half, so its reset is
* kept until the strobe falls.
Xrel_pa    rel_m    reset    vdd      vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ doubled for the stack
Xrel_pb    rel_n    hold_reset rel_m  vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ doubled for the stack
Xrel_pc    rel_n    strobe   rel_m    vdd   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ doubled for the stack
Xrel_na    rel_n    reset    vss      vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42   $ minimum, asserts at once
Xrel_nb    rel_n    hold_reset rel_s  vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ doubled for the stack
Xrel_nc    rel_s    strobe   vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ doubled for the stack
Xrel_ip    hold_reset rel_n  vdd      vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ drives the two hold reset gates
Xrel_in    hold_reset rel_n  vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ same

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------

* hold = not((set_p and hold_b) or hold_reset)
* Reset pulls hold low, which sets hold_b and so holds D low and DB high
* while the latch itself goes on deciding.
Xhold_pr   hold_u   hold_reset vdd      vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ doubled for the stack and the wire
Xhold_pa   hold     set_p    hold_u   vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ doubled for the stack and the wire
Xhold_pb   hold     hold_b   hold_u   vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ doubled for the stack and the wire
Xhold_na   hold     set_p    hold_s   vss   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ doubled for the stack and the wire
Xhold_nb   hold_s   hold_b   vss      vss   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ doubled for the stack and the wire
Xhold_nr   hold     hold_reset vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ 2:1 against the stack

* hold_b = not((set_n and hold) or vss)
* The grounded reset pair gives hold_b the same stack and load as hold.
Xholdb_pr  holdb_u  vss      vdd      vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ always on, matches hold_pr
Xholdb_pa  hold_b   set_n    holdb_u  vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ matches hold_pa
Xholdb_pb  hold_b   hold     holdb_u  vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ matches hold_pb
Xholdb_na  hold_b   set_n    holdb_s  vss   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ matches hold_na
Xholdb_nb  holdb_s  hold     vss      vss   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ matches hold_nb
Xholdb_nr  hold_b   vss      vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ always off, matches hold_nr

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

Xd_p       d        hold_b   vdd      vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ 20 fF pin plus clockgen inputs
Xd_n       d        hold_b   vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ same
Xdb_p      db       hold     vdd      vdd   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94  pd=3.94   $ matches d so edges line up
Xdb_n      db       hold     vss      vss   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26   $ same

.ends comparator
