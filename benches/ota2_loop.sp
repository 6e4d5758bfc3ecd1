* ota2_loop: second OTA loop gain in its integrator, held in ph1
* ==========================================================================
* ota2_loop.sp    differential and common-mode phase margin of ota2
* ==========================================================================

* Schematics of the blocks around the OTA. A configuration that lists them
* as cells replaces these copies with its own.
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/tgate.spice
.include circuits/sc_integrator1.spice
.include circuits/sc_integrator2.spice
.include circuits/summer.spice

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0      {vdd}
rsupply  supply vdd    10
vhigh    high   0      {vdd}
ibench   ibias  0      10u
rbench   ibias  0      1meg

* Clock runs 30 cycles, then stays high (ph1, the lighter load). vfree is
* set to 0 before the operating point so that it also sees the held phase.
vclkraw  clkraw 0      pulse(0 {vdd} 0 1n 1n 249n 500n)
vrun     run    0      pwl(0 1 15.1u 1 15.101u 0)
vfree    free   0      dc 1
bclk     clkgate 0     v = v(high) - v(free)*v(run)*(v(high) - v(clkraw))
rclk     clkgate clk   50

* DAC idle, inputs and x1 at their common modes
rdlow    d      0      1k
rdblow   db     0      1k
vvcm     vcmsrc 0      0.9
rvcm     vcmsrc vcm    50
vvrefp   refp   0      1.35
rvrefp   refp   vrefp  50
vvrefn   refn   0      0.45
rvrefn   refn   vrefn  50

* --------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk 0 d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+        reset resetb vdd 0 clockgen
xint     cmo cmo cmi cmo a2p a2n x2p x2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db 0 high vdd 0 sc_integrator2
xota     a2p a2n oap oan cmo ibias2 ph1 ph2 ph1b ph2b vdd 0 ota2

* loads on x2: the resonator capacitors of the first integrator around a
* held virtual ground, and the summer
xint1    vcm vcm vrefp vrefn cmi cmo x2p x2n cmi cmi cmo cmo
+        ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb 0 high vdd 0 sc_integrator1
xsum     vcm vcm cmo cmo x2p x2n sp sn vcm cmo ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 summer

* --------------------------------------------------------------------------
* Loop break and probes
* --------------------------------------------------------------------------
* break between the OTA outputs (oap, oan) and their network (x2p, x2n)
vbrkp    x2p    oap    dc 0 ac 0
vbrkn    x2n    oan    dc 0 ac 0
iinjp    0      x2p    dc 0 ac 0
iinjn    0      x2n    dc 0 ac 0

* Nodes that float while ph1 is held are tied to their settled values by
* 1 MH inductors, so that the operating point is exactly the one the clocks
* left behind while the ties stay open at every frequency of interest.
* Resistors cannot serve here because switch leakage of a few nA would set
* the input voltages instead. Each tie is opened by a 1 TOhm resistor in
* series during the transient and closed after it.
lanc1    a2p tie1   1e6
ranc1    tie1   anc1   1e12
vanc1    anc1   0      dc 0.8
lanc2    a2n tie2   1e6
ranc2    tie2   anc2   1e12
vanc2    anc2   0      dc 0.8
lanc3    xota.ctrl tie3   1e6
ranc3    tie3   anc3   1e12
vanc3    anc3   0      dc 0.85
lanc4    sp tie4   1e6
ranc4    tie4   anc4   1e12
vanc4    anc4   0      dc 0.9
lanc5    sn tie5   1e6
ranc5    tie5   anc5   1e12
vanc5    anc5   0      dc 0.9

* common-mode injection at the outputs and at the CMFB node
icmoutp  0      oap    dc 0 ac 0
icmoutn  0      oan    dc 0 ac 0
icmctrl  0      xota.ctrl dc 0 ac 0

.control
set num_threads=1
save v(a2p) v(a2n) v(cmi) v(cmo) v(xota.nref) v(xota.ctrl) v(sp) v(sn) v(oap) v(oan) v(x2p) v(x2n) i(vbrkp) i(vbrkn)

* --------------------------------------------------------------------------
* Settle with clocks, then hold ph1
* --------------------------------------------------------------------------
tran 2n 17u 0 20n
let n = length(time) - 1
let level = v(a2p)[n]
alter vanc1 dc = $&level
let level = v(a2n)[n]
alter vanc2 dc = $&level
let ctrlheld = v(xota.ctrl)[n]
alter vanc3 dc = $&ctrlheld
let level = v(sp)[n]
alter vanc4 dc = $&level
let level = v(sn)[n]
alter vanc5 dc = $&level
let outp = v(oap)[n]
let outn = v(oan)[n]
let x2held = (outp - outn)*1000
let cmheld = (outp + outn)/2
let cminput = (v(a2p)[n] + v(a2n)[n])/2
let cmiheld = v(cmi)[n]
let cmoheld = v(cmo)[n]
let nrefheld = v(xota.nref)[n]
echo "held x2_mv $&x2held output_cm $&cmheld input_cm $&cminput cmi $&cmiheld cmo $&cmoheld nref $&nrefheld ctrl $&ctrlheld"
alter vfree dc = 0
alter ranc1 = 1e-3
alter ranc2 = 1e-3
alter ranc3 = 1e-3
alter ranc4 = 1e-3
alter ranc5 = 1e-3

* --------------------------------------------------------------------------
* Differential loop gain, voltage then current injection
* --------------------------------------------------------------------------
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 180
ac dec 20 1k 10g
let tvdm = -(v(oap) - v(oan))/(v(x2p) - v(x2n))
let amplifier = -(v(oap) - v(oan))/(v(a2p) - v(a2n))
let amplifierdb = 20*log10(abs(amplifier[0]))
echo "ota gain at 1 kHz in dB $&amplifierdb"
set acvolt = $curplot
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 1k 10g
let ixdm = i(vbrkp) - i(vbrkn)
let tidm = ixdm/(1 - ixdm)
let tv = {$acvolt}.tvdm
let loopdm = (tv*tidm - 1)/(tv + tidm + 2)
let magdm = abs(loopdm)
let phasedm = 180/pi*cph(loopdm)
meas ac unitydm when magdm=1 fall=1
meas ac crossdm find phasedm at=unitydm
let dcgaindm = 20*log10(magdm[0])
echo "dm loop gain at 1 kHz in dB $&dcgaindm, unity at $&unitydm Hz"
let pmdm = 180 + crossdm
echo "pm_dm_deg = $&pmdm"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* --------------------------------------------------------------------------
* Common-mode loop gain, closed-loop injections
* --------------------------------------------------------------------------
* The CMFB loop closes inside the OTA, from its own output nodes through
* the sense capacitors to the CMFB node and back through the load current
* sources, so a break between the OTA and its network does not cut it.
* Currents go in with the loop closed, in common mode at both outputs and
* then at the CMFB node, and cm_loop_post.py takes the return ratio from
* the difference between the two transfer impedances. The sense
* capacitors' feed-through is inside every one of them.
alter @icmoutp[acmag] = 0.5
alter @icmoutn[acmag] = 0.5
ac dec 20 1k 10g
let zoo = (v(oap) + v(oan))/2
let zco = v(xota.ctrl)
set acout = $curplot
alter @icmoutp[acmag] = 0
alter @icmoutn[acmag] = 0
alter @icmctrl[acmag] = 1
ac dec 20 1k 10g
let zoc = (v(oap) + v(oan))/2
let zcc = v(xota.ctrl)
let zoo = {$acout}.zoo
let zco = {$acout}.zco
wrdata cm_loop.txt zoo zco zoc zcc
.endc

.end
