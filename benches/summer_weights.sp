* summer_weights: feed-forward weights at the comparator inputs, p and n sides
* ==========================================================================
* summer_weights.sp    summer weights from input steps, comparator loaded
* ==========================================================================

* Schematics of the blocks around the summer. A configuration that lists
* them as cells replaces these copies with its own.
.include circuits/tgate.spice
.include circuits/bias.spice
.include circuits/clockgen.spice
.include circuits/summer.spice
.include circuits/comparator.spice

* Each weight is read from a top-plate step of about 32 mV, and 0.05 % of
* that is 16 uV, well under the default tolerance on a 0.9 V node.
.options reltol=1e-5

* --------------------------------------------------------------------------
* Step levels, differential
* --------------------------------------------------------------------------
* Each input alone goes from -level to +level, so every step moves the top
* plates by about 32 mV.
.param u_level  = 0.8
.param x1_level = 0.1
.param x2_level = 0.05

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0      pwl(0 0 1u {vdd})
rsupply  supply vdd    10
vramp    ramp   0      pwl(0 0 1u 1)
ibench   ibias  0      pwl(0 0 1u 10u)
rbench   ibias  0      1meg

* OTA current outputs into a stand-in load, 0.1 V below the supply
rload1   vdd    ibias1 10k
rload2   vdd    ibias2 20k

bcm      cmsrc  0      v = 0.9*v(ramp)
rvcm     cmsrc  vcm    50

vclkunit clkunit 0     pulse(0 1 0 1n 1n 249n 500n)
bclk     clksrc 0      v = v(supply)*v(clkunit)
rclk     clksrc clk    50

* reset held from the start and dropped at the falling CLK edge at 2.25 us
vrstunit rstunit 0     pwl(0 1 2.25u 1 2.251u 0)
brst     rstsrc 0      v = v(supply)*v(rstunit)
rrst     rstsrc rst    50

* --------------------------------------------------------------------------
* Step schedule
* --------------------------------------------------------------------------
* One state a clock cycle, changed in the middle of CLK low, where every
* bottom-plate switch of the summer is open. Three cycles at zero come
* first, then u, x1 and x2 each at +level and -level alone.
*   state    start (us)
*   zero     3.375
*   u +      4.875
*   u -      5.375
*   x1 +     5.875
*   x1 -     6.375
*   x2 +     6.875
*   x2 -     7.375
*   end      7.875
vusel    usel   0      pwl(0 0 4.875u 0 4.876u 1 5.375u 1 5.376u -1 5.875u -1 5.876u 0)
vx1sel   x1sel  0      pwl(0 0 5.875u 0 5.876u 1 6.375u 1 6.376u -1 6.875u -1 6.876u 0)
vx2sel   x2sel  0      pwl(0 0 6.875u 0 6.876u 1 7.375u 1 7.376u -1)

* u from 1 kOhm as at the pins, about VCM
binp     inpsrc 0      v = 0.9*v(ramp) + u_level/2*v(usel)
binn     innsrc 0      v = 0.9*v(ramp) - u_level/2*v(usel)
rinp     inpsrc inp    1k
rinn     innsrc inn    1k

* x1 and x2 about cmo, each from 2 kOhm. The OTA closed-loop output
* impedance is lower than that through the sampling phase, so the bench
* settles no faster than the macro.
bx1p     x1psrc 0      v = v(cmo) + x1_level/2*v(x1sel)
bx1n     x1nsrc 0      v = v(cmo) - x1_level/2*v(x1sel)
rx1p     x1psrc x1p    2k
rx1n     x1nsrc x1n    2k
bx2p     x2psrc 0      v = v(cmo) + x2_level/2*v(x2sel)
bx2n     x2nsrc 0      v = v(cmo) - x2_level/2*v(x2sel)
rx2p     x2psrc x2p    2k
rx2n     x2nsrc x2n    2k

* --------------------------------------------------------------------------
* Blocks, as joined in the macro
* --------------------------------------------------------------------------
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk rst d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+        reset resetb vdd 0 clockgen
xsum     inp inn x1p x1n x2p x2n sp sn vcm cmo ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db vdd 0 summer
xcmp     sp sn strobe reset d db vdd 0 comparator
cdcmp    d      0      30f
cdbcmp   db     0      10f

* wire loads of the macro's top level
cwx1p    x1p    0      30f
cwx1n    x1n    0      30f
cwx2p    x2p    0      30f
cwx2n    x2n    0      30f
cwsp     sp     0      10f
cwsn     sn     0      10f
cwinp    inp    0      40f
cwinn    inn    0      40f
cwcmi    cmi    0      60f
cwcmo    cmo    0      60f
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
save v(sp) v(sn) v(ph1) v(supply) v(vcm) v(cmo) v(inpsrc) v(innsrc)
+ v(x1psrc) v(x1nsrc) v(x2psrc) v(x2nsrc)
tran 0.2n 7.9u 0 2n

* --------------------------------------------------------------------------
* Top plates at the end of each sampling phase
* --------------------------------------------------------------------------
* Read 1 ns before ph1 falls, ahead of the strobe and its kickback.
let half = v(supply)[length(time) - 1]/2
let level = half*2
if level < 1.5
  echo "supply reads $&level V at the end of the run"
  quit 1
end

meas tran fall_zero when v(ph1)=half fall=1 from=4.375u
meas tran fall_up   when v(ph1)=half fall=1 from=4.875u
meas tran fall_un   when v(ph1)=half fall=1 from=5.375u
meas tran fall_x1p  when v(ph1)=half fall=1 from=5.875u
meas tran fall_x1n  when v(ph1)=half fall=1 from=6.375u
meas tran fall_x2p  when v(ph1)=half fall=1 from=6.875u
meas tran fall_x2n  when v(ph1)=half fall=1 from=7.375u

let t_zero = fall_zero - 1n
let t_up   = fall_up - 1n
let t_un   = fall_un - 1n
let t_x1p  = fall_x1p - 1n
let t_x1n  = fall_x1n - 1n
let t_x2p  = fall_x2p - 1n
let t_x2n  = fall_x2n - 1n

meas tran sp_zero find v(sp) at=$&t_zero
meas tran sn_zero find v(sn) at=$&t_zero
meas tran sp_up find v(sp) at=$&t_up
meas tran sn_up find v(sn) at=$&t_up
meas tran sp_un find v(sp) at=$&t_un
meas tran sn_un find v(sn) at=$&t_un
meas tran sp_x1p find v(sp) at=$&t_x1p
meas tran sn_x1p find v(sn) at=$&t_x1p
meas tran sp_x1n find v(sp) at=$&t_x1n
meas tran sn_x1n find v(sn) at=$&t_x1n
meas tran sp_x2p find v(sp) at=$&t_x2p
meas tran sn_x2p find v(sn) at=$&t_x2p
meas tran sp_x2n find v(sp) at=$&t_x2n
meas tran sn_x2n find v(sn) at=$&t_x2n

* input steps as the bottom plates see them, against their own common modes
let u_p = v(inpsrc) - v(vcm)
let u_n = v(innsrc) - v(vcm)
let x1_p = v(x1psrc) - v(cmo)
let x1_n = v(x1nsrc) - v(cmo)
let x2_p = v(x2psrc) - v(cmo)
let x2_n = v(x2nsrc) - v(cmo)
meas tran u_p_high find u_p at=$&t_up
meas tran u_p_low find u_p at=$&t_un
meas tran u_n_high find u_n at=$&t_up
meas tran u_n_low find u_n at=$&t_un
meas tran x1_p_high find x1_p at=$&t_x1p
meas tran x1_p_low find x1_p at=$&t_x1n
meas tran x1_n_high find x1_n at=$&t_x1p
meas tran x1_n_low find x1_n at=$&t_x1n
meas tran x2_p_high find x2_p at=$&t_x2p
meas tran x2_p_low find x2_p at=$&t_x2n
meas tran x2_n_high find x2_n at=$&t_x2p
meas tran x2_n_low find x2_n at=$&t_x2n

* --------------------------------------------------------------------------
* Weights
* --------------------------------------------------------------------------
* A side's weight is its top-plate step over its own input step
let wu_p = (sp_up - sp_un)/(u_p_high - u_p_low)
let wu_n = (sn_up - sn_un)/(u_n_high - u_n_low)
let w1_p = (sp_x1p - sp_x1n)/(x1_p_high - x1_p_low)
let w1_n = (sn_x1p - sn_x1n)/(x1_n_high - x1_n_low)
let w2_p = (sp_x2p - sp_x2n)/(x2_p_high - x2_p_low)
let w2_n = (sn_x2p - sn_x2n)/(x2_n_high - x2_n_low)

let wu = (wu_p + wu_n)/2
let w1 = (w1_p + w1_n)/2
let w2 = (w2_p + w2_n)/2
if wu < 0.01
  echo "u weight $&wu is too small to normalise"
  quit 1
end

let x1_weight = w1/wu
let x2_weight = w2/wu
let r1_p = w1_p/wu_p
let r1_n = w1_n/wu_n
let r2_p = w2_p/wu_p
let r2_n = w2_n/wu_n
let u_gain_pct = wu*100

* p-n difference of each weight, the largest of the three
let du = abs(wu_p - wu_n)/wu*100
let d1 = abs(w1_p - w1_n)/w1*100
let d2 = abs(w2_p - w2_n)/w2*100
let pn_difference_pct = du
if d1 > pn_difference_pct
  let pn_difference_pct = d1
end
if d2 > pn_difference_pct
  let pn_difference_pct = d2
end

* offset at zero input, referred to u
let offset_mv = (sp_zero - sn_zero)/wu*1000

echo "weights p side: u $&wu_p x1 $&w1_p x2 $&w2_p"
echo "weights n side: u $&wu_n x1 $&w1_n x2 $&w2_n"
echo "ratios p side: x1 $&r1_p x2 $&r2_p, n side: x1 $&r1_n x2 $&r2_n"
echo "p-n differences: u $&du % x1 $&d1 % x2 $&d2 %"
echo "offset at zero input $&offset_mv mV, referred to u"
echo "x1_weight = $&x1_weight"
echo "x2_weight = $&x2_weight"
echo "u_gain_pct = $&u_gain_pct"
echo "pn_difference_pct = $&pn_difference_pct"
.endc

.end
