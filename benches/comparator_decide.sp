* comparator_decide: decision time, hold through the precharge and offset
* ==========================================================================
* comparator_decide.sp    comparator behind the summer, strobed by clockgen
* ==========================================================================

* The summer's top plates drive the comparator as in the macro. Only the
* x2 branch carries a signal, 16 of the 25 units, so 1 mV at the comparator
* takes about 1.6 mV of x2. The stimulus is written in volts at the
* comparator input, and every figure uses the measured difference of the
* top plates just before the strobe rises.

* Schematics of the blocks around the comparator. A configuration that lists
* them as cells replaces these copies with its own.
.include circuits/tgate.spice
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/summer.spice
.include circuits/comparator.spice

* The default charge tolerance of 10 fC is more than the comparator's nodes
* hold, so their truncation error never shortens a step. With it, steps of
* 0.25 ns through a 1 mV decision at ss_hot turned it the wrong way, and a
* step of 1.4 ns across the rise of ph1 flipped the regenerated latch.
.options chgtol=1e-16

* summer gain from x2 to the comparator input, 16 units over about 660 fF
.param x2_gain = 0.62

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0      pwl(0 0 1u {vdd})
rsupply  supply vdd    10
vramp    ramp   0      pwl(0 0 1u 1)
ibench   ibias  0      pwl(0 0 1u 10u)
rbench   ibias  0      1meg

bcm      cmsrc  0      v = 0.9*v(ramp)
rvcm     cmsrc  vcm    50

vclkunit clkunit 0     pulse(0 1 0 1n 1n 249n 500n)
bclk     clksrc 0      v = v(supply)*v(clkunit)
rclk     clksrc clk    50

* RST dropped at the falling CLK edge at 1.25 us, so the first decision
* with the hold latch released is taken at 2.25 us
vrstunit rstunit 0     pwl(0 1 1.25u 1 1.251u 0)
brst     rstsrc 0      v = v(supply)*v(rstunit)
rrst     rstsrc rst    50

* Three runs, each from the reset, with decision k taken as CLK falls at
* 2.25 us + k 0.5 us and its input set 125 ns after the decision before it.
* Decision 0 is taken at -250 mV. The coarse run ramps the input from -27 to
* +27 mV over decisions 1 to 12 and gives the gain from the stimulus to the
* comparator input. The fine run ramps across the coarse step that holds
* the trip point and a tenth of a step beyond each end, over decisions 1 to
* 14, to find it within 0.25 mV. A fine ramp that ended on the coarse step
* left a trip point lying on that step undecided.
* The decision run places its inputs about that trip point, so that 1 mV
* is 1 mV of overdrive on every sample. Its decisions 1 to 5 alternate in
* sign, with 1 mV after 250 mV, after 1 mV and before 250 mV.
.param coarse    = 1
.param fine      = 0
.param cases     = 0
.param fine_low  = 0
.param fine_span = 0
.param trip      = 0
.param slope     = 1
vstart   start_in 0    pwl(0 -250m 2.375u -250m 2.376u 0)
rstart   start_in 0    1meg
vcoarse  coarse_in 0   pwl(0 0 2.375u 0 2.376u -27m 2.75u -27m 8.25u 27m)
rcoarse  coarse_in 0   1meg
vfine    fine_in 0     pwl(0 0 2.75u 0 9.25u 1)
rfine    fine_in 0     1meg
vcases   cases_in 0    pwl(0 -250m
+                          2.375u -250m 2.376u  1m    2.875u  1m    2.876u -1m
+                          3.375u -1m   3.376u  250m  3.875u  250m  3.876u -1m
+                          4.375u -1m   4.376u  1m)
rcases   cases_in 0    1meg
bstim    stim   0      v = (1 - cases)*v(start_in) + coarse*v(coarse_in)
+                          + fine*(fine_low + fine_span*v(fine_in))
+                          + cases*(trip + v(cases_in)/slope)
rstim    stim   0      1meg

* The x1 and x2 branches hang from cmo, x2 through a floating source, so
* their bottom plates take no common-mode charge from it. Sources tied to
* ground that followed cmo fed that charge back, and at ss_cold cmo ran
* below ground.
bx2p     x2psrc cmo    v = v(stim)/(2*x2_gain)
bx2n     x2nsrc cmo    v = -v(stim)/(2*x2_gain)
rx2p     x2psrc x2p    1k
rx2n     x2nsrc x2n    1k
rx1p     cmo    x1p    1k
rx1n     cmo    x1n    1k
rinp     vcm    inp    1k
rinn     vcm    inn    1k

* --------------------------------------------------------------------------
* Blocks, as joined in the macro
* --------------------------------------------------------------------------
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk rst d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+        reset resetb vdd 0 clockgen
xsum     inp inn x1p x1n x2p x2n sp sn vcm cmo ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 summer
xcmp     sp sn strobe reset d db vdd 0 comparator

* D pin
cpin     d      0      20f

* OTA tails, which the bias currents feed in the macro
rtail1   ibias1 vdd    60k
rtail2   ibias2 vdd    120k

* Loads of the blocks left out. Each phase drives about 250 fF in the
* macro, of which the summer here takes about 30 fF. The selects drive the
* first integrator's DAC switches.
cph1     ph1    0      220f
cph1b    ph1b   0      220f
cph1d    ph1d   0      220f
cph1db   ph1db  0      220f
cph2     ph2    0      220f
cph2b    ph2b   0      220f
cph2d    ph2d   0      220f
cph2db   ph2db  0      220f
cselp    selp   0      100f
cselpb   selpb  0      100f
cseln    seln   0      100f
cselnb   selnb  0      100f
creset   reset  0      60f
cresetb  resetb 0      60f

* wire loads of the macro's top level
cwsp     sp     0      10f
cwsn     sn     0      10f
cwstrobe strobe 0      10f
cwd      d      0      10f
cwdb     db     0      10f

.control
set num_threads=1
let first = 2.25u
let period = 0.5u

* --------------------------------------------------------------------------
* Coarse ramp
* --------------------------------------------------------------------------
save v(supply) v(strobe) v(d) v(db) v(sp) v(sn) v(stim)
tran 0.1n 8.35u 0 2n
let half = v(supply)[length(time) - 1]/2

* D must turn high once over a ramp and stay high. The trip point lies
* between the last low and the first high decision.
let low_input = 0
let high_input = 0
let low_stim = 0
let high_stim = 0
let turns = 0
let previous = 0
let k = 1
while k < 13
  let tfall = first + k*period
  let tfrom = tfall - 20n
  let tto = tfall + 100n
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=half rise=1 from=$&tfrom to=$&tto
  if tstrobe < 0
    echo "coarse decision $&k: no strobe edge"
    quit 1
  end
  let tbefore = tstrobe - 0.5n
  let tafter = tstrobe + 50n
  meas tran spin find v(sp) at=$&tbefore
  meas tran snin find v(sn) at=$&tbefore
  meas tran stimin find v(stim) at=$&tbefore
  meas tran dout find v(d) at=$&tafter
  let input = spin - snin
  let bit = dout gt half
  if k = 1
    let first_input = input
    let first_stim = stimin
    if bit = 1
      echo "coarse run: trip point below the ramp, D high at $&input V"
      quit 1
    end
  end
  if bit = previous
    if bit = 0
      let low_input = input
      let low_stim = stimin
    end
  else
    let turns = turns + 1
    if turns = 1
      let high_input = input
      let high_stim = stimin
    end
  end
  let previous = bit
  let k = k + 1
end
if turns <> 1 | previous <> 1
  echo "coarse run: D turned $&turns times over the ramp, not once from low to high"
  quit 1
end
let gain = (input - first_input)/(stimin - first_stim)
let span = 1.2*(high_stim - low_stim)
let low_stim = low_stim - 0.1*(high_stim - low_stim)
echo "coarse trip between $&low_input and $&high_input V, stimulus gain $&gain"

* D changes during the precharge, counted as crossings of D between two time
* points while the strobe is low and the hold latch released
let last = length(time) - 1
let before = last - 1
let high = v(d) gt half
let precharge = (v(strobe) lt half) & (time gt first - 100n)
let later = high[1,$&last]
let earlier = high[0,$&before]
let during = precharge[1,$&last]
let changes = abs(later - earlier)*during
let changes = mean(changes)*length(changes)
set coarse_changes = "$&changes"
set stimulus_gain = "$&gain"

* --------------------------------------------------------------------------
* Fine ramp
* --------------------------------------------------------------------------
alterparam coarse = 0
alterparam fine = 1
alterparam fine_low = $&low_stim
alterparam fine_span = $&span
reset
save v(supply) v(strobe) v(d) v(db) v(sp) v(sn) v(stim)
tran 0.1n 9.35u 0 2n
let half = v(supply)[length(time) - 1]/2

let low_input = 0
let high_input = 0
let low_stim = 0
let high_stim = 0
let turns = 0
let previous = 0
let k = 1
while k < 15
  let tfall = first + k*period
  let tfrom = tfall - 20n
  let tto = tfall + 100n
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=half rise=1 from=$&tfrom to=$&tto
  if tstrobe < 0
    echo "fine decision $&k: no strobe edge"
    quit 1
  end
  let tbefore = tstrobe - 0.5n
  let tafter = tstrobe + 50n
  meas tran spin find v(sp) at=$&tbefore
  meas tran snin find v(sn) at=$&tbefore
  meas tran stimin find v(stim) at=$&tbefore
  meas tran dout find v(d) at=$&tafter
  let input = spin - snin
  let bit = dout gt half
  if k = 1
    let first_input = input
    let first_stim = stimin
    if bit = 1
      echo "fine run: trip point below the ramp, D high at $&input V"
      quit 1
    end
  end
  if bit = previous
    if bit = 0
      let low_input = input
      let low_stim = stimin
    end
  else
    let turns = turns + 1
    if turns = 1
      let high_input = input
      let high_stim = stimin
    end
  end
  let previous = bit
  let k = k + 1
end
if turns <> 1 | previous <> 1
  echo "fine run: D turned $&turns times over the ramp, not once from low to high"
  quit 1
end
let offset = (low_input + high_input)/2
let offset_mv = offset*1000
let offset_step = (high_input - low_input)*1000
let offset_abs = abs(offset_mv)
let trip_stim = (low_stim + high_stim)/2
echo "offset $&offset_mv mV, fine step $&offset_step mV"
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs"
let last = length(time) - 1
let before = last - 1
let high = v(d) gt half
let precharge = (v(strobe) lt half) & (time gt first - 100n)
let later = high[1,$&last]
let earlier = high[0,$&before]
let during = precharge[1,$&last]
let changes = abs(later - earlier)*during
let changes = mean(changes)*length(changes)
set fine_changes = "$&changes"
set offset_volts = "$&offset"

* --------------------------------------------------------------------------
* Decision time at 1 mV of overdrive
* --------------------------------------------------------------------------
alterparam fine = 0
alterparam cases = 1
alterparam trip = $&trip_stim
alterparam slope = $stimulus_gain
reset
save v(supply) v(strobe) v(d) v(db) v(sp) v(sn)
tran 0.1n 4.85u 0 2n
let half = v(supply)[length(time) - 1]/2

* Decisions 1, 2, 4 and 5 are taken at 1 mV. Their D and DB edges are timed
* from the strobe's rising edge.
let decision = 0
let timed = vector(4)
let timed[0] = 1
let timed[1] = 2
let timed[2] = 4
let timed[3] = 5
let index = 0
while index < 4
  let k = timed[index]
  let tfall = first + k*period
  let tfrom = tfall - 20n
  let tto = tfall + 100n
  let tstrobe = -1
  let tdedge = -1
  let tdbedge = -1
  meas tran tstrobe when v(strobe)=half rise=1 from=$&tfrom to=$&tto
  let tbefore = tstrobe - 0.5n
  meas tran spin find v(sp) at=$&tbefore
  meas tran snin find v(sn) at=$&tbefore
  meas tran tdedge when v(d)=half cross=1 from=$&tstrobe to=$&tto
  meas tran tdbedge when v(db)=half cross=1 from=$&tstrobe to=$&tto
  if tstrobe < 0 | tdedge < 0 | tdbedge < 0
    echo "decision $&k: no strobe, D or DB edge"
    quit 1
  end
  let overdrive = (spin - snin - $offset_volts)*1000
  let dtime = (tdedge - tstrobe)*1e9
  let dbtime = (tdbedge - tstrobe)*1e9
  echo "decision $&k at $&overdrive mV of overdrive: D after $&dtime ns, DB after $&dbtime ns"
  if abs(overdrive) < 0.8 | abs(overdrive) > 1.2
    echo "overdrive is off 1 mV by more than 20 %"
    quit 1
  end
  if dtime > decision
    let decision = dtime
  end
  if dbtime > decision
    let decision = dbtime
  end
  let index = index + 1
end
echo "decision_ns = $&decision"

let last = length(time) - 1
let before = last - 1
let high = v(d) gt half
let precharge = (v(strobe) lt half) & (time gt first - 100n)
let later = high[1,$&last]
let earlier = high[0,$&before]
let during = precharge[1,$&last]
let changes = abs(later - earlier)*during
let changes = mean(changes)*length(changes)
let precharge_changes = changes + $coarse_changes + $fine_changes
echo "precharge_changes = $&precharge_changes"
.endc

.end
