* ==========================================================================
* bias.spice    bias mirror and common-mode references
* ==========================================================================

.subckt bias ibias ibias1 ibias2 cmi cmo vdd vss

* --------------------------------------------------------------------------
* Mirror from the 10 uA bench sink
* --------------------------------------------------------------------------
* reference diode, LVT as in the OTAs for headroom at the sinks
xmpref   ibias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=2  as=2.9   ad=2.9   ps=20.6 pd=20.6
xmpn     nbias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=2  as=2.9   ad=2.9   ps=20.6 pd=20.6
* NMOS reference, L=4 for output resistance at the OTA pins
xmnref   nbias  nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=5    l=4  as=1.45  ad=1.45  ps=10.6 pd=10.6

* --------------------------------------------------------------------------
* OTA currents
* --------------------------------------------------------------------------
* 10 uA into ota1, 5 uA into ota2
xmota1   ibias1 nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=5    l=4  as=1.45  ad=1.45  ps=10.6 pd=10.6
xmota2   ibias2 nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=2.5  l=4  as=0.725 ad=0.725 ps=5.6  pd=5.6

* --------------------------------------------------------------------------
* Output common mode, cmo
* --------------------------------------------------------------------------
* replica of the OTA load unit, 16 units at 0.15 uA each, 2.4 uA
xmpcmo   cmo    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2.4  l=2  as=0.70  ad=0.70  ps=5.4  pd=5.4
xmncmo   cmo    cmo    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=8  m=16 mult=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
* decoupling against the summer and CMFB charge, about 1.7 pF
xmccmo   vss    cmo    vss   vss  sky130_fd_pr__nfet_01v8 w=14   l=14 as=4.06  ad=4.06  ps=28.6 pd=28.6

* --------------------------------------------------------------------------
* Input common mode, cmi
* --------------------------------------------------------------------------
* cmi = VDD - 0.3 V - Vsg of an input-pair replica at 0.25 uA/um, so the
* tail keeps 0.3 V at every corner and the pair follows its own threshold.
xrtail   vdd    rep    vss    sky130_fd_pr__res_high_po w=0.35 l=32
xmprep   cmi    cmi    rep   rep  sky130_fd_pr__pfet_01v8_lvt w=40 l=4  as=11.6  ad=11.6  ps=80.6  pd=80.6
xmncmi   cmi    nbias  vss   vss  sky130_fd_pr__nfet_01v8 w=5    l=4  as=1.45  ad=1.45  ps=10.6 pd=10.6
* decoupling against the top-plate charge, about 1.7 pF
xmccmi   vss    cmi    vss   vss  sky130_fd_pr__nfet_01v8 w=14   l=14 as=4.06  ad=4.06  ps=28.6 pd=28.6

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwibias  ibias  vss  20f
cwnbias  nbias  vss  10f
cwibias1 ibias1 vss  30f
cwibias2 ibias2 vss  30f
cwrep    rep    vss  5f

.ends bias
