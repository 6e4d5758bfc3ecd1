* ==========================================================================
* modulator.spice    top level of the telemetry modulator macro
* ==========================================================================

.subckt modulator inp inn vrefp vrefn vcm ibias clk rst trim0 trim1 trim2 trim3 trim4 d vdd vss

* --------------------------------------------------------------------------
* Bias and clocks
* --------------------------------------------------------------------------
xbias  ibias ibias1 ibias2 cmi cmo vdd vss bias
xclk   clk rst d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+      reset resetb vdd vss clockgen

* --------------------------------------------------------------------------
* First integrator
* --------------------------------------------------------------------------
xint1  inp inn vrefp vrefn cmi cmo x2p x2n a1p a1n x1p x1n
+      ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb reset resetb vdd vss sc_integrator1
xota1  a1p a1n x1p x1n cmo ibias1 ph1 ph2 ph1b ph2b trim0 trim1 trim2 trim3 trim4 vdd vss ota1

* --------------------------------------------------------------------------
* Second integrator
* --------------------------------------------------------------------------
xint2  x1p x1n cmi cmo a2p a2n x2p x2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db reset resetb vdd vss
+      sc_integrator2
xota2  a2p a2n x2p x2n cmo ibias2 ph1 ph2 ph1b ph2b vdd vss ota2

* --------------------------------------------------------------------------
* Summer and quantizer
* --------------------------------------------------------------------------
xsum   inp inn x1p x1n x2p x2n sp sn vcm cmo ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd vss summer
xcmp   sp sn strobe reset d db vdd vss comparator

* --------------------------------------------------------------------------
* Estimated wire loads between blocks
* --------------------------------------------------------------------------
* signal routes
cwx1p    x1p    vss  30f
cwx1n    x1n    vss  30f
cwx2p    x2p    vss  30f
cwx2n    x2n    vss  30f
cwa1p    a1p    vss  15f
cwa1n    a1n    vss  15f
cwa2p    a2p    vss  10f
cwa2n    a2n    vss  10f
cwsp     sp     vss  10f
cwsn     sn     vss  10f
cwinp    inp    vss  40f
cwinn    inn    vss  40f
* references and bias
cwcmi    cmi    vss  60f
cwcmo    cmo    vss  60f
cwib1    ibias1 vss  20f
cwib2    ibias2 vss  20f
* clock spine, about 300 um per phase across the macro
cwph1    ph1    vss  40f
cwph1b   ph1b   vss  40f
cwph1d   ph1d   vss  40f
cwph1db  ph1db  vss  40f
cwph2    ph2    vss  40f
cwph2b   ph2b   vss  40f
cwph2d   ph2d   vss  40f
cwph2db  ph2db  vss  40f
cwstrobe strobe vss  10f
cwselp   selp   vss  20f
cwselpb  selpb  vss  20f
cwseln   seln   vss  20f
cwselnb  selnb  vss  20f
cwd      d      vss  10f
cwdb     db     vss  10f
* reset lines to both integrators and the comparator
cwreset  reset  vss  40f
cwresetb resetb vss  40f

.ends modulator
