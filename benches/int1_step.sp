* int1_step: first integrator settling after a 0.3 V output step
* ==========================================================================
* int1_step.sp    first integrator step inside the running modulator
* ==========================================================================

* At u = 1/3 every cycle with D = 0 steps x1 by a1 (u + 1) 0.9 V = 0.3 V,
* with the second integrator and the summer loading x1 as in use. The loop
* keeps x1 bounded, and the first such step after cycle 24 is measured.

* The 0.1% band is 0.3 mV, under the default relative tolerance on these
* nodes, so this bench tightens it.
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

binp     inpsrc 0      v = 1.05*v(ramp)
binn     innsrc 0      v = 0.75*v(ramp)
rinp     inpsrc inp    1k
rinn     innsrc inn    1k

* trim at mid-scale, 10000
rtrim0   trim0  0      1k
rtrim1   trim1  0      1k
rtrim2   trim2  0      1k
rtrim3   trim3  0      1k
rtrim4   trim4  vdd    1k

* --------------------------------------------------------------------------
* Macro
* --------------------------------------------------------------------------
.include circuits/modulator.spice
xmod     inp inn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3 trim4 d vdd 0 modulator
cpin     d      0      20f

.control
set num_threads=1
save v(xmod.x1p) v(xmod.x1n) v(xmod.ph2) v(supply)
tran 0.2n 20.3u 0 1n

let x1 = v(xmod.x1p) - v(xmod.x1n)
let half = v(supply)[length(time) - 1]/2

* first +0.3 V step after cycle 24
let cycle = 24
let found = 0
while found = 0
  let tfrom = cycle*500n + 200n
  meas tran start when v(xmod.ph2)=half rise=1 from=$&tfrom
  meas tran stop when v(xmod.ph2)=half fall=1 from=$&tfrom
  let before = start - 2n
  let late = stop - 2n
  meas tran initial find x1 at=$&before
  meas tran final find x1 at=$&late
  let step = final - initial
  if step > 0.25
    let found = 1
  end
  let cycle = cycle + 1
  if cycle > 38
    echo "no 0.3 V step found between cycles 24 and 38"
    quit 1
  end
end

* last excursion beyond 0.1% of the step
let band = 0.001*abs(step)
let error = abs(x1 - final)
meas tran last when error=band fall=last from=$&start to=$&late
let settle = (last - start)*1e9
let stepmv = step*1000
let cyclefound = cycle - 1
echo "cycle $&cyclefound step_mv $&stepmv from $&initial to $&final"
echo "settle_ns = $&settle"
.endc

.end
