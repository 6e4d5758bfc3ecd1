* ---------------------------------------------------------------------------
* sc_integrator2.spice  Second integrator of the loop filter
* ---------------------------------------------------------------------------

.subckt sc_integrator2 x1p x1n cmi cmo ota_inp ota_inn outp outn
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db reset resetb vdd vss

* ---------------------------------------------------------------------------
* Sampling capacitors, 1 x 0.125 pF unit per side
* ---------------------------------------------------------------------------

* Cs2p lands on ota_inn (the input whose Ci drives outp) because the delaying
* integrator is non-inverting. This makes x2 rise with x1.
xcs2p  sample_top_p sample_bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcs2n  sample_top_n sample_bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* Bottom-plate switches, 2/4 keep settling near 4 ns tau at ss -40 C
xinput_p  x1p          sample_bottom_p ph1d ph1db vdd vss tgate wn=2 wp=4
xinput_n  x1n          sample_bottom_n ph1d ph1db vdd vss tgate wn=2 wp=4
xcmo_p    cmo          sample_bottom_p ph2d ph2db vdd vss tgate wn=2 wp=4
xcmo_n    cmo          sample_bottom_n ph2d ph2db vdd vss tgate wn=2 wp=4

* Top-plate switches, transmission gates since cmi reaches 0.9 V
xtop_cm_p sample_top_p cmi             ph1  ph1b  vdd vss tgate wn=2 wp=4
xtop_cm_n sample_top_n cmi             ph1  ph1b  vdd vss tgate wn=2 wp=4
xtop_vg_p sample_top_p ota_inn         ph2  ph2b  vdd vss tgate wn=2 wp=4
xtop_vg_n sample_top_n ota_inp         ph2  ph2b  vdd vss tgate wn=2 wp=4

* ---------------------------------------------------------------------------
* Integrating capacitors, 4 x 0.125 pF unit per side
* ---------------------------------------------------------------------------

* a2 = 1/4 halves the swing of x2, and Ci2 stays 0.5 pF so that ota2 keeps
* its load. Bottom plates face the OTA outputs.
xci2p0 ota_inp      outn            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci2p1 ota_inp      outn            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci2p2 ota_inp      outn            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci2p3 ota_inp      outn            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci2n0 ota_inn      outp            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci2n1 ota_inn      outp            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci2n2 ota_inn      outp            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xci2n3 ota_inn      outp            sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ---------------------------------------------------------------------------
* Differential reset
* ---------------------------------------------------------------------------

* Half the widths of the first integrator's reset switches, since ota2 has
* a smaller gm to hold against the output short and smaller capacitors
xreset_out outp         outn            reset resetb vdd vss tgate wn=4 wp=8
xreset_in  ota_inp      ota_inn         reset resetb vdd vss tgate wn=1 wp=2
xreset_cmp ota_inp      cmi             reset resetb vdd vss tgate wn=1 wp=2
xreset_cmn ota_inn      cmi             reset resetb vdd vss tgate wn=1 wp=2

* ---------------------------------------------------------------------------
* Dummies of the drawn array
* ---------------------------------------------------------------------------

* Edge units keep the etch of every active unit alike, both plates on vss
xdummy     vss          vss             sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=18

.ends sc_integrator2
