* int2_step: second integrator settling after a step of a2 x1 from zero
* ==========================================================================
* int2_step.sp    second integrator step out of reset, next stage loaded
* ==========================================================================

* The loop blocks are joined as in the macro, with D and DB held low and
* high by the bench. The reset leaves x1 and x2 at zero, and the first
* integrating phase after the release steps x1 by a1 (u + 1) 0.9 V = 0.3 V
* at u = 1/3. Cs2 samples that x1 in the next ph1, so the second
* integrating phase steps x2 by a2 x1 = 75 mV. ota2 drives the summer and
* the resonator capacitors of the first integrator as in the macro.

* Schematics of the loop blocks. A configuration that lists them as cells
* replaces these copies with its own.
.include circuits/tgate.spice
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/ota1.spice
.include circuits/sc_integrator1.spice
.include circuits/ota2.spice
.include circuits/summer.spice
.include circuits/comparator.spice

* The 0.1% band is 75 uV, under the default relative tolerance on these
* nodes, so this bench tightens it. A tenth of this tolerance moves the
* settling time by under 1 ns and doubles the run time.
.options reltol=1e-4

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0      pwl(0 0 1u {vdd})
rsupply  supply vdd    10
vramp    ramp   0      pwl(0 0 1u 1)
ibench   ibias  0      pwl(0 0 1u 10u)
rbench   ibias  0      1meg

brefp    refp   0      v = 1.35*v(ramp)
rvrefp   refp   vrefp  50
brefn    refn   0      v = 0.45*v(ramp)
rvrefn   refn   vrefn  50
bcm      cmsrc  0      v = 0.9*v(ramp)
rvcm     cmsrc  vcm    50

vclkunit clkunit 0     pulse(0 1 0 1n 1n 249n 500n)
bclk     clksrc 0      v = v(supply)*v(clkunit)
rclk     clksrc clk    50

* reset held from the start and dropped at a falling CLK edge, 10.25 us
.param reset_end = 10.25u
vrstunit rstunit 0     pwl(0 1 {reset_end} 1 {reset_end + 1n} 0)
brst     rstsrc 0      v = v(supply)*v(rstunit)
rrst     rstsrc rst    50

* The time step is held to 0.5 ns from just before the first integrating
* phase, so that the run can take 10 ns steps while the reset is held.
.param grid_start = 11.2u
vgrid    grid   0      pulse(0 1 {grid_start} 0.5n 0.5n 0 1n)
rgrid    grid   0      1meg

binp     inpsrc 0      v = 1.05*v(ramp)
binn     innsrc 0      v = 0.75*v(ramp)
rinp     inpsrc inp    1k
rinn     innsrc inn    1k

* trim at mid-scale, 10000
rtrim0   trim0  0      1k
rtrim1   trim1  0      1k
rtrim2   trim2  0      1k
rtrim3   trim3  0      1k
rtrim4   trim4  supply 1k

* DAC select held at D = 0
rdlow    d      0      1k
rdbhigh  db     supply 1k

* --------------------------------------------------------------------------
* Loop blocks, as joined in the macro
* --------------------------------------------------------------------------
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk rst d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+        reset resetb vdd 0 clockgen
xint1    inp inn vrefp vrefn cmi cmo x2p x2n a1p a1n x1p x1n
+        ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db selp selpb seln selnb reset resetb vdd 0
+        sc_integrator1
xota1    a1p a1n x1p x1n cmo ibias1 ph1 ph2 ph1b ph2b trim0 trim1 trim2 trim3 trim4 vdd 0 ota1
xint2    x1p x1n cmi cmo a2p a2n x2p x2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db reset resetb vdd 0
+        sc_integrator2
xota2    a2p a2n x2p x2n cmo ibias2 ph1 ph2 ph1b ph2b vdd 0 ota2
xsum     inp inn x1p x1n x2p x2n sp sn vcm cmo ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 summer
xcmp     sp sn strobe reset dcmp dbcmp vdd 0 comparator
cdcmp    dcmp   0      30f
cdbcmp   dbcmp  0      10f

* wire loads of the macro's top level
cwx1p    x1p    0      30f
cwx1n    x1n    0      30f
cwx2p    x2p    0      30f
cwx2n    x2n    0      30f
cwa1p    a1p    0      15f
cwa1n    a1n    0      15f
cwa2p    a2p    0      10f
cwa2n    a2n    0      10f
cwsp     sp     0      10f
cwsn     sn     0      10f
cwinp    inp    0      40f
cwinn    inn    0      40f
cwcmi    cmi    0      60f
cwcmo    cmo    0      60f
cwib1    ibias1 0      20f
cwib2    ibias2 0      20f
cwph1    ph1    0      40f
cwph1b   ph1b   0      40f
cwph1d   ph1d   0      40f
cwph1db  ph1db  0      40f
cwph2    ph2    0      40f
cwph2b   ph2b   0      40f
cwph2d   ph2d   0      40f
cwph2db  ph2db  0      40f
cwstrobe strobe 0      10f
cwselp   selp   0      20f
cwselpb  selpb  0      20f
cwseln   seln   0      20f
cwselnb  selnb  0      20f
cwreset  reset  0      40f
cwresetb resetb 0      40f

.control
set num_threads=1
save v(x2p) v(x2n) v(x1p) v(x1n) v(ph2) v(reset) v(supply)

* release at 11.0 us, x2 integrates from 11.75 to 12.0 us
tran 0.2n 12.05u 0 10n

let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let half = v(supply)[length(time) - 1]/2

* second integrating phase after the internal reset falls
meas tran release when v(reset)=half fall=1
meas tran start when v(ph2)=half rise=2 from=$&release
meas tran stop when v(ph2)=half fall=1 from=$&start
let before = start - 2n
let late = stop - 2n
meas tran sampled find x1 at=$&before
meas tran initial find x2 at=$&before
meas tran final find x2 at=$&late
let step = final - initial
if abs(initial) > 5m
  echo "x2 is $&initial V before the step, not zero"
  quit 1
end

* last excursion beyond 0.1% of the final value
let band = 0.001*abs(final)
let error = abs(x2 - final)
meas tran last when error=band fall=last from=$&start to=$&late
let settle = (last - start)*1e9
let stepmv = step*1000
let sampledmv = sampled*1000
let ratio = step/sampled
echo "x2 steps from $&initial V, x1 held at $&sampledmv mV, released at $&release s"
echo "step_mv = $&stepmv"
echo "gain = $&ratio"
echo "settle_ns = $&settle"
.endc

.end
