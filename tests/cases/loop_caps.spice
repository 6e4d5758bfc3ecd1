* loop capacitors of the modulator, as the netlist writes them
.subckt sc_integrator1 a b
xcs1p0 sample_top_p    sample_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1p1 sample_top_p    sample_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=22.21
+ l=22.21
xcs1n0 sample_top_n    sample_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2
xci1p  ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=8
xci1n  ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=8
xcgp   resonator_top_p resonator_bottom_p sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38
xcgn   resonator_top_n resonator_bottom_n sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38
cwire_summing_p ota_inp vss 5f
cwire_summing_n ota_inn vss 5f
.ends
.subckt sc_integrator2 a b
xcs2p  sample_top_p sample_bottom_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n  sample_top_n sample_bottom_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p  ota_inp      outn            sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
xci2n  ota_inn      outp            sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2
.ends
.subckt summer a b
xcup  outp input_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcun  outn input_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 mult=8
xc1n  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 mult=8
xc2p  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 mult=8
xc2n  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385 mult=8
.ends
