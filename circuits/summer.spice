* ---------------------------------------------------------------------------
* summer.spice  Feed-forward capacitive summer ahead of the comparator
* ---------------------------------------------------------------------------

.subckt summer inp inn x1p x1n x2p x2n outp outn vcm cmo
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss

* ---------------------------------------------------------------------------
* Capacitor arrays, 25 fF unit, Cu : C1 : C2 = 1 : 8 : 16
* ---------------------------------------------------------------------------

xcup   outp input_bottom_p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcun   outn input_bottom_n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p0  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p1  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p2  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p3  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p4  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p5  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p6  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1p7  outp x1_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n0  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n1  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n2  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n3  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n4  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n5  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n6  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc1n7  outn x1_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p0  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p1  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p2  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p3  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p4  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p5  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p6  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p7  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p8  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p9  outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p10 outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p11 outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p12 outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p13 outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p14 outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2p15 outp x2_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n0  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n1  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n2  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n3  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n4  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n5  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n6  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n7  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n8  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n9  outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n10 outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n11 outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n12 outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n13 outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n14 outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc2n15 outn x2_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385

* ---------------------------------------------------------------------------
* Bottom-plate switches
* ---------------------------------------------------------------------------

* Minimum 1/2 for the 25 fF input branch, 2/4 for the 200 and 400 fF state branches
xinput_p    inp  input_bottom_p ph1d ph1db vdd vss tgate wn=1 wp=2
xinput_n    inn  input_bottom_n ph1d ph1db vdd vss tgate wn=1 wp=2
xinput_cm_p vcm  input_bottom_p ph2d ph2db vdd vss tgate wn=1 wp=2
xinput_cm_n vcm  input_bottom_n ph2d ph2db vdd vss tgate wn=1 wp=2

xx1_p       x1p  x1_bottom_p    ph1d ph1db vdd vss tgate wn=2 wp=4
xx1_n       x1n  x1_bottom_n    ph1d ph1db vdd vss tgate wn=2 wp=4
xx1_cm_p    cmo  x1_bottom_p    ph2d ph2db vdd vss tgate wn=2 wp=4
xx1_cm_n    cmo  x1_bottom_n    ph2d ph2db vdd vss tgate wn=2 wp=4

xx2_p       x2p  x2_bottom_p    ph1d ph1db vdd vss tgate wn=2 wp=4
xx2_n       x2n  x2_bottom_n    ph1d ph1db vdd vss tgate wn=2 wp=4
xx2_cm_p    cmo  x2_bottom_p    ph2d ph2db vdd vss tgate wn=2 wp=4
xx2_cm_n    cmo  x2_bottom_n    ph2d ph2db vdd vss tgate wn=2 wp=4

* ---------------------------------------------------------------------------
* Top-plate reset
* ---------------------------------------------------------------------------

* 2/4 resets the 625 fF node well inside ph2 at ss -40 C
xreset_p    outp vcm            ph2  ph2b  vdd vss tgate wn=2 wp=4
xreset_n    outn vcm            ph2  ph2b  vdd vss tgate wn=2 wp=4

.ends summer
