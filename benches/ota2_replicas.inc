* ==========================================================================
* ota2_replicas.inc    replicas of ota2's devices for their margins
* ==========================================================================

* Each replica copies the terminal voltages of one ota2 device in the
* modulator through controlled sources and reports its Vdsat. Node names
* survive extraction while device names inside ota2 do not.

etail_d  tail_d  0  xmod.xota2.tail  0 1
etail_g  tail_g  0  xmod.ibias2      0 1
etail_s  tail_s  0  vdd              0 1
* replica of circuits/ota2.spice xmtail
xrtail   tail_d  tail_g  tail_s  tail_s  sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.6 pd=80.6

ein_s    in_s    0  xmod.xota2.tail  0 1
ein1_d   in1_d   0  xmod.x2n         0 1
ein1_g   in1_g   0  xmod.a2p         0 1
ein2_d   in2_d   0  xmod.x2p         0 1
ein2_g   in2_g   0  xmod.a2n         0 1
* replica of circuits/ota2.spice xmin1
xrin1    in1_d   in1_g   in_s    in_s    sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.6 pd=48.6
* replica of circuits/ota2.spice xmin2
xrin2    in2_d   in2_g   in_s    in_s    sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.6 pd=48.6

eload_g  load_g  0  xmod.xota2.ctrl  0 1
* replica of circuits/ota2.spice xmcs1
xrcs1    in1_d   load_g  0       0       sky130_fd_pr__nfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.6 pd=12.6
* replica of circuits/ota2.spice xmcs2
xrcs2    in2_d   load_g  0       0       sky130_fd_pr__nfet_01v8 w=6 l=8 as=1.74 ad=1.74 ps=12.6 pd=12.6
* replica of circuits/ota2.spice xmdio1
xrdio1   in1_d   in1_d   0       0       sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
* replica of circuits/ota2.spice xmdio2
xrdio2   in2_d   in2_d   0       0       sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
* replica of circuits/ota2.spice xmcross1
xrcross1 in1_d   in2_d   0       0       sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
* replica of circuits/ota2.spice xmcross2
xrcross2 in2_d   in1_d   0       0       sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
