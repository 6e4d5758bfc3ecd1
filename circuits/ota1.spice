* ==========================================================================
* ota1.spice    first integrator OTA with SC CMFB and trim
* ==========================================================================

.subckt ota1 inp inn outp outn cmo ibias ph1 ph2 ph1b ph2b trim0 trim1 trim2 trim3 trim4 vdd vss

* --------------------------------------------------------------------------
* Bias from the 10 uA ibias sink
* --------------------------------------------------------------------------
* mirror reference, LVT so that the ibias pin stays above 0.7 V at ss_cold.
* L = 4 through the mirror, because the tail runs at 0.3 V and the
* reference at its Vsg, and a shorter tail would lose 5 % of its current.
xmbias   ibias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt     w=20   l=4  as=5.8   ad=5.8   ps=40.6  pd=40.6
* tail, 12x the reference for 120 uA, sized by the 0.1% settling at ss_hot
xmtail   tail   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt     w=240  l=4  as=69.6  ad=69.6  ps=480.6 pd=480.6
* feed of the load reference diode, 10 uA
xmnfeed  nref   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt     w=20   l=4  as=5.8   ad=5.8   ps=40.6  pd=40.6
* load reference, same length and density as the fixed current sources
xmnref   nref   nref   vss   vss  sky130_fd_pr__nfet_01v8     w=12   l=16 as=3.48  ad=3.48  ps=24.6  pd=24.6
* feed of the trim reference, 1.65 uA, about 0.43 mV a step at tt
xmtfeed  tref   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3.3  l=4  as=0.96  ad=0.96  ps=7.2   pd=7.2
* trim reference, sixteen 1 um units as a diode
xmtref   tref   tref   vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=8 m=16 mult=16 as=0.29 ad=0.29 ps=2.6 pd=2.6

* --------------------------------------------------------------------------
* Input pair
* --------------------------------------------------------------------------
* W/L 60 puts the pair near weak inversion. L = 4 halves the output
* conductance of L = 3, which sets the gain at ss_hot, for 4.3 pF of input
* capacitance (feedback factor 0.56). 960 um2 each keeps the pair's own
* mismatch small. Bulk on the tail node to save headroom.
xmin1    outn   inp    tail  tail sky130_fd_pr__pfet_01v8_lvt w=240  l=4  as=69.6  ad=69.6  ps=480.6 pd=480.6
xmin2    outp   inn    tail  tail sky130_fd_pr__pfet_01v8_lvt w=240  l=4  as=69.6  ad=69.6  ps=480.6 pd=480.6

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* Current sources carry most of the branch current. Half sits on the load
* reference at L=16 for low gds, and half on the CMFB node at L=8, so that
* the CMFB drives 2.4 pF of gate instead of 4.8 pF and settles faster at
* ss_cold. The switched CMFB holds the output common mode at cmo plus the
* distance of the CMFB node from the load reference, so the fixed half is
* cut to 30 um to leave the diode, cross-coupled and trim currents to the
* loads with the CMFB node within 3 mV of the reference at every corner.
xmcsf1   outn   nref   vss   vss  sky130_fd_pr__nfet_01v8     w=30   l=16 as=8.7   ad=8.7   ps=60.6  pd=60.6
xmcsf2   outp   nref   vss   vss  sky130_fd_pr__nfet_01v8     w=30   l=16 as=8.7   ad=8.7   ps=60.6  pd=60.6
xmcsc1   outn   ctrl   vss   vss  sky130_fd_pr__nfet_01v8     w=18   l=8  as=5.22  ad=5.22  ps=36.6  pd=36.6
xmcsc2   outp   ctrl   vss   vss  sky130_fd_pr__nfet_01v8     w=18   l=8  as=5.22  ad=5.22  ps=36.6  pd=36.6
* Diode and cross-coupled loads from one 0.5/8 unit, 2 units a diode and
* 3 a cross-coupled device. One unit of net negative conductance cancels
* about a third of the rest of the node conductance at ss_hot, so the pair
* adds 8 to 19 dB, and alpha stays at 0.83 at tt and 0.89 at ff_cold.
* Overdrive 0.16 V against a fold bound of 0.13 V at the x1 peak.
xmdio1   outn   outn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  m=2 mult=2 as=0.145 ad=0.145 ps=1.58  pd=1.58
xmdio2   outp   outp   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  m=2 mult=2 as=0.145 ad=0.145 ps=1.58  pd=1.58
xmcross1 outn   outp   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  m=3 mult=3 as=0.145 ad=0.145 ps=1.58  pd=1.58
xmcross2 outp   outn   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=8  m=3 mult=3 as=0.145 ad=0.145 ps=1.58  pd=1.58

* --------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* --------------------------------------------------------------------------
* sense and flying capacitors equal, 0.5 pF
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

* ph1 share with the sense capacitors, outputs through full gates. The
* sharing is placed in ph1 so that its charge step settles while the first
* integrator holds, never while it integrates.
xsw5n    flyap  ph1    outp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.8  pd=1.8
xsw5p    flyap  ph1b   outp  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348 ad=0.348 ps=3.0  pd=3.0
xsw6n    flyan  ph1    outn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.6  l=0.15 as=0.174 ad=0.174 ps=1.8  pd=1.8
xsw6p    flyan  ph1b   outn  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.2  l=0.35 as=0.348 ad=0.348 ps=3.0  pd=3.0
xsw7     flybp  ph1    ctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6
xsw8     flybn  ph1    ctrl  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 as=0.87  ad=0.87  ps=6.6  pd=6.6

* --------------------------------------------------------------------------
* Offset trim
* --------------------------------------------------------------------------
* Bit k sinks 2^k units from outp when set and from outn when clear, so
* the total load current does not depend on the code. Every bit is made of
* 1 um units like the reference to keep the binary weights exact.
xmt0     sink0  tref   vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=8 m=1 mult=1 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmt1     sink1  tref   vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=8 m=2 mult=2 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmt2     sink2  tref   vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=8 m=4 mult=4 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmt3     sink3  tref   vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=8 m=8 mult=8 as=0.29 ad=0.29 ps=2.6 pd=2.6
xmt4     sink4  tref   vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=8 m=16 mult=16 as=0.29 ad=0.29 ps=2.6 pd=2.6

* steering switches
xst0p    outp   trim0  sink0 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst0n    outn   trimb0 sink0 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst1p    outp   trim1  sink1 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst1n    outn   trimb1 sink1 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst2p    outp   trim2  sink2 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst2n    outn   trimb2 sink2 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst3p    outp   trim3  sink3 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst3n    outn   trimb3 sink3 vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.5  pd=1.5
xst4p    outp   trim4  sink4 vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.5  pd=2.5
xst4n    outn   trimb4 sink4 vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.5  pd=2.5

* code inverters
xit0p    trimb0 trim0  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.5 pd=2.5
xit0n    trimb0 trim0  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.7 pd=1.7
xit1p    trimb1 trim1  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.5 pd=2.5
xit1n    trimb1 trim1  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.7 pd=1.7
xit2p    trimb2 trim2  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.5 pd=2.5
xit2n    trimb2 trim2  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.7 pd=1.7
xit3p    trimb3 trim3  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.5 pd=2.5
xit3n    trimb3 trim3  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.7 pd=1.7
xit4p    trimb4 trim4  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.5 pd=2.5
xit4n    trimb4 trim4  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.7 pd=1.7

.ends ota1
