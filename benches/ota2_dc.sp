* ota2_dc: second OTA settled transfer curve over the x2 range
* ==========================================================================
* ota2_dc.sp    ota2 input for x2 of -0.6 to 0.6 V, clocks held in ph1
* ==========================================================================

* Bias and clock generator schematics. A configuration that lists them as
* cells replaces these copies with its own.
.include circuits/bias.spice
.include circuits/clockgen.spice

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0      {vdd}
rsupply  supply vdd    10
vhigh    high   0      {vdd}
ibench   ibias  0      10u
rbench   ibias  0      1meg

* Clock runs 30 cycles, then stays high (ph1). vfree is set to 0 before
* the sweep so that the operating point sees the held phase too.
vclkraw  clkraw 0      pulse(0 {vdd} 0 1n 1n 249n 500n)
vrun     run    0      pwl(0 1 15.1u 1 15.101u 0)
vfree    free   0      dc 1
bclk     clkgate 0     v = v(high) - v(free)*v(run)*(v(high) - v(clkraw))
rclk     clkgate clk   50

* DAC idle
rdlow    d      0      1k
rdblow   db     0      1k

* differential input around cmi, 1 kOhm per side
vdiff    diff   0      dc 0
einp     inpsrc 0      vol = 'v(cmi) + v(diff)/2'
einn     innsrc 0      vol = 'v(cmi) - v(diff)/2'
rinp     inpsrc inp    1k
rinn     innsrc inn    1k

* --------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk 0 d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+        reset resetb vdd 0 clockgen
xdut     inp inn outp outn cmo ibias2 ph1 ph2 ph1b ph2b vdd 0 ota2

* next-stage load: summer C2, Cg and wiring per side
cloadp   outp   0      0.45p
cloadn   outn   0      0.45p

* The CMFB node floats while ph1 is held. A 1 MH tie holds it at the value
* that the clocks left, and stays open behind 1 TOhm in the transient.
ltie     xdut.ctrl tie 1e6
rtie     tie    anchor 1e12
vanchor  anchor 0      dc 0.85

.control
set num_threads=1
save v(outp) v(outn) v(diff) v(xdut.ctrl)

* --------------------------------------------------------------------------
* Settle with clocks, then hold ph1
* --------------------------------------------------------------------------
tran 2n 17u 0 20n
let n = length(time) - 1
let ctrlheld = v(xdut.ctrl)[n]
alter vanchor dc = $&ctrlheld
alter vfree dc = 0
alter rtie = 1e-3
let cmheld = (v(outp)[n] + v(outn)[n])/2
echo "held output_cm $&cmheld ctrl $&ctrlheld"

* --------------------------------------------------------------------------
* Settled curve
* --------------------------------------------------------------------------
* ±30 mV reaches the ends of the x2 range at every corner. A target that
* the sweep misses fails its measure, which voids the run.
dc vdiff -30m 30m 0.05m
let x2 = v(outp) - v(outn)
let inputmv = v(diff)*1000
meas dc in_m60 find inputmv when x2=-0.6
meas dc in_m30 find inputmv when x2=-0.3
meas dc in_zero find inputmv when x2=0
meas dc in_p30 find inputmv when x2=0.3
meas dc in_p60 find inputmv when x2=0.6
echo "curve2 x2_v -0.6 input_mv $&in_m60"
echo "curve2 x2_v -0.3 input_mv $&in_m30"
echo "curve2 x2_v 0 input_mv $&in_zero"
echo "curve2 x2_v 0.3 input_mv $&in_p30"
echo "curve2 x2_v 0.6 input_mv $&in_p60"
let lowdb = 20*log10(0.3/abs(in_m30 - in_m60)*1000)
let middledb = 20*log10(0.6/abs(in_p30 - in_m30)*1000)
let highdb = 20*log10(0.3/abs(in_p60 - in_p30)*1000)
echo "ota2 incremental gain in dB $&lowdb $&middledb $&highdb"
echo "ota2_dc done"
.endc

.end
