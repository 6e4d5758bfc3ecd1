* ==========================================================================
* ota2.spice    second integrator OTA with SC CMFB
* ==========================================================================

.subckt ota2 inp inn outp outn cmo ibias ph1 ph2 ph1b ph2b vdd vss

* --------------------------------------------------------------------------
* Bias from the 5 uA ibias sink
* --------------------------------------------------------------------------
* mirror reference, same density and length as in ota1
xmbias   ibias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt     w=10   l=4  as=2.9   ad=2.9   ps=20.6  pd=20.6
* tail, 4x the reference for 20 uA
xmtail   tail   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt     w=40   l=4  as=11.6  ad=11.6  ps=80.6  pd=80.6
* feed of the load reference diode, 5 uA
xmnfeed  nref   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt     w=10   l=4  as=2.9   ad=2.9   ps=20.6  pd=20.6
* load reference, same density as the current sources
xmnref   nref   nref   vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=8  as=0.87  ad=0.87  ps=6.6   pd=6.6

* --------------------------------------------------------------------------
* Input pair
* --------------------------------------------------------------------------
* short and narrow to keep the input capacitance well under Cs2
xmin1    outn   inp    tail  tail sky130_fd_pr__pfet_01v8_lvt w=24   l=2  as=6.96  ad=6.96  ps=48.6  pd=48.6
xmin2    outp   inn    tail  tail sky130_fd_pr__pfet_01v8_lvt w=24   l=2  as=6.96  ad=6.96  ps=48.6  pd=48.6
* dummies at the ends of the two pair rows, so that every pair unit has a neighbour
xdpair   tail   tail   tail  tail sky130_fd_pr__pfet_01v8_lvt w=6    l=2  m=4 mult=4 as=1.74 ad=1.74 ps=12.6 pd=12.6

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* All on the CMFB node. The gates are small next to the CMFB capacitors,
* and the full gm keeps the common mode close to cmo as x2 swings.
xmcs1    outn   ctrl   vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=8  as=1.74  ad=1.74  ps=12.6  pd=12.6
xmcs2    outp   ctrl   vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=8  as=1.74  ad=1.74  ps=12.6  pd=12.6
* dummy in the second load row, in the place of the load reference above it
xdload   vss    vss    vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=8  as=0.87  ad=0.87  ps=6.6   pd=6.6
* ota1's load unit, one for the diode and one for the cross-coupled device.
* At a sixth of the current r = 1 keeps alpha near 0.7, and the pair adds
* 8 to 12 dB.
xmdio1   outn   outn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  as=0.145 ad=0.145 ps=1.58  pd=1.58
xmdio2   outp   outp   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  as=0.145 ad=0.145 ps=1.58  pd=1.58
xmcross1 outn   outp   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  as=0.145 ad=0.145 ps=1.58  pd=1.58
xmcross2 outp   outn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  as=0.145 ad=0.145 ps=1.58  pd=1.58

* --------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* --------------------------------------------------------------------------
* Sense and flying capacitors equal, 0.5 pF. Larger ones raise the
* common-mode crossover and cost phase margin at ff_cold.
xccp     outp   ctrl   sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xccn     outn   ctrl   sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcfp     flyap  flybp  sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcfn     flyan  flybn  sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* ph2 charge to cmo and the load reference. These switches pass 0.75 to
* 0.9 V with their bulk at ground, so at ss_cold body effect leaves them
* barely on. At 0.6 um the output common mode took 20 cycles to settle
* there and sat 50 mV above cmo, so they are 3 um wide.
xsw1     flyap  ph2    cmo   vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6
xsw2     flybp  ph2    nref  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6
xsw3     flyan  ph2    cmo   vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6
xsw4     flybn  ph2    nref  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6

* ph1 share with the sense capacitors. The
* sharing is placed in ph1 so that its charge step settles while the second
* integrator holds, never while it integrates.
xsw5n    flyap  ph1    outp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.8  pd=1.8
xsw5p    flyap  ph1b   outp  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348 ad=0.348 ps=3.0  pd=3.0
xsw6n    flyan  ph1    outn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.8  pd=1.8
xsw6p    flyan  ph1b   outn  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348 ad=0.348 ps=3.0  pd=3.0
xsw7     flybp  ph1    ctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6
xsw8     flybn  ph1    ctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6

.ends ota2
