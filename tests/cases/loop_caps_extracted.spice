* loop capacitors with extracted coupling, 0.1 fF apart between the sides
.subckt sc_integrator1 a b
Xcs1p0 sample_top_p sample_bottom_p sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xcs1p1 sample_top_p sample_bottom_p sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xcs1n0 sample_top_n sample_bottom_n sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xcs1n1 sample_top_n sample_bottom_n sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p0 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p1 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p2 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p3 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p4 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p5 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p6 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1p7 ota_inp outn sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n0 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n1 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n2 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n3 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n4 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n5 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n6 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xci1n7 ota_inn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Xcgp resonator_top_p resonator_bottom_p sky130_fd_pr__cap_mim_m3_1 l=2.38 w=2.38
Xcgn resonator_top_n resonator_bottom_n sky130_fd_pr__cap_mim_m3_1 l=2.38 w=2.38
C0 ota_inp outn 1.2e-16
C1 outn ota_inp 0.35f
C2 ota_inn outp 5.7e-16
C3 sample_top_p sample_bottom_p 0.04f
C4 sample_bottom_n sample_top_n 4e-17
C5 resonator_top_p resonator_bottom_p 0.02f
C6 ota_inp sample_top_p 0.8f
C7 ota_inp vss 5.3f
C8 ota_inn vss 5.1f
C9 ota_inn outn 0.06f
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
