* ---------------------------------------------------------------------------
* sc_integrator1.spice  First integrator with reference feedback and resonator
* ---------------------------------------------------------------------------

.subckt sc_integrator1 inp inn vrefp vrefn cmi cmo x2p x2n ota_inp ota_inn outp outn
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb reset resetb vdd vss

* ---------------------------------------------------------------------------
* Sampling capacitors, 2 x 1 pF unit per side
* ---------------------------------------------------------------------------

* The delaying integrator is non-inverting, so Cs1p lands on ota_inn (the
* input whose Ci drives outp). This makes outp - outn rise with inp - inn.
xcs1p0 sample_top_p    sample_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1p1 sample_top_p    sample_bottom_p    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1n0 sample_top_n    sample_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1n1 sample_top_n    sample_bottom_n    sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Input switches, 8/16 for 0.01% settling through the 1 kOhm source
xinput_p   inp             sample_bottom_p    ph1d ph1db vdd vss tgate wn=8 wp=16
xinput_n   inn             sample_bottom_n    ph1d ph1db vdd vss tgate wn=8 wp=16

* Reference switches, 4/8 since each reference sits near one rail
xrefp_p    vrefp           sample_bottom_p    selp selpb vdd vss tgate wn=4 wp=8
xrefn_p    vrefn           sample_bottom_p    seln selnb vdd vss tgate wn=4 wp=8
xrefn_n    vrefn           sample_bottom_n    selp selpb vdd vss tgate wn=4 wp=8
xrefp_n    vrefp           sample_bottom_n    seln selnb vdd vss tgate wn=4 wp=8

* Top-plate switches, 8/16 because NMOS alone is 18 kOhm at cmi 0.9 V, ss -40 C
xtop_cm_p  sample_top_p    cmi                ph1  ph1b  vdd vss tgate wn=8 wp=16
xtop_cm_n  sample_top_n    cmi                ph1  ph1b  vdd vss tgate wn=8 wp=16
xtop_vg_p  sample_top_p    ota_inn            ph2  ph2b  vdd vss tgate wn=8 wp=16
xtop_vg_n  sample_top_n    ota_inp            ph2  ph2b  vdd vss tgate wn=8 wp=16

* ---------------------------------------------------------------------------
* Integrating capacitors, 8 x 1 pF unit per side
* ---------------------------------------------------------------------------

* Bottom plates face the OTA outputs
xci1p0 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p1 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p2 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p3 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p4 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p5 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p6 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p7 ota_inp         outn               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n0 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n1 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n2 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n3 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n4 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n5 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n6 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n7 ota_inn         outp               sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ---------------------------------------------------------------------------
* Resonator feedback, 2 x 12.8 fF unit per side
* ---------------------------------------------------------------------------

* Cgp lands on the opposite OTA input to Cs1p, so g x2 is subtracted
xcgp0  resonator_top_p resonator_bottom_p sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38
xcgp1  resonator_top_p resonator_bottom_p sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38
xcgn0  resonator_top_n resonator_bottom_n sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38
xcgn1  resonator_top_n resonator_bottom_n sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38

* Minimum 1/2 switches, ample for a 25.6 fF load
xres_x2_p  x2p             resonator_bottom_p ph1d ph1db vdd vss tgate wn=1 wp=2
xres_x2_n  x2n             resonator_bottom_n ph1d ph1db vdd vss tgate wn=1 wp=2
xres_cmo_p cmo             resonator_bottom_p ph2d ph2db vdd vss tgate wn=1 wp=2
xres_cmo_n cmo             resonator_bottom_n ph2d ph2db vdd vss tgate wn=1 wp=2
xres_cm_p  resonator_top_p cmi                ph1  ph1b  vdd vss tgate wn=1 wp=2
xres_cm_n  resonator_top_n cmi                ph1  ph1b  vdd vss tgate wn=1 wp=2
xres_vg_p  resonator_top_p ota_inp            ph2  ph2b  vdd vss tgate wn=1 wp=2
xres_vg_n  resonator_top_n ota_inn            ph2  ph2b  vdd vss tgate wn=1 wp=2

* ---------------------------------------------------------------------------
* Differential reset
* ---------------------------------------------------------------------------

* With the inputs shorted, ota1 drives the output short with gm1 times its
* offset, and the x1 that is left at release is gm1 R times that offset.
* 8/16 is 210 to 570 Ohm at cmo, so gm1 R stays under 0.3 at 0.45 mS.
xreset_out outp            outn               reset resetb vdd vss tgate wn=8 wp=16
* The input short only has to equalize the summing nodes within ph2, about
* 10 pF through 0.6 to 1.4 kOhm, so 2/4 is ample and leaks little when open.
xreset_in  ota_inp         ota_inn            reset resetb vdd vss tgate wn=2 wp=4
* The summing nodes also go to cmi, because their common mode otherwise
* keeps the power-up charge for tens of cycles and the loop starts from it.
xreset_cmp ota_inp         cmi                reset resetb vdd vss tgate wn=2 wp=4
xreset_cmn ota_inn         cmi                reset resetb vdd vss tgate wn=2 wp=4

* ---------------------------------------------------------------------------
* Dummies of the drawn array
* ---------------------------------------------------------------------------

* Edge units keep the etch of every active unit alike, both plates on vss
xdummy     vss             vss                sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=22
* One beside each Cg for the same reason
xcgdummy   vss             vss                sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38 m=2

.ends sc_integrator1
