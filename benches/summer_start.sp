* summer_start: bitstreams with the summer top plates started at 0 V and 1.8 V
* ==========================================================================
* summer_start.sp    two macros that differ only in summer start state
* ==========================================================================

* Both macros run in one transient, so that they share one time grid and
* the same step errors. Two separate runs of one macro took different time
* steps, their step errors left x1 up to 0.1 mV apart, and the loop turned
* that into 20 differing decisions of 128 at tt (design notes, 2.21).

.param differential = 0.2
.param inp_level = {0.9 + differential/2}
.param inn_level = {0.9 - differential/2}

* --------------------------------------------------------------------------
* Supply ramp and bench sources, shared
* --------------------------------------------------------------------------
vsupply  supply 0      pwl(0 0 1u {vdd})
vramp    ramp   0      pwl(0 0 1u 1)
brefp    refp   0      v = 1.35*v(ramp)
brefn    refn   0      v = 0.45*v(ramp)
bcm      cmsrc  0      v = 0.9*v(ramp)
binp     inpsrc 0      v = inp_level*v(ramp)
binn     innsrc 0      v = inn_level*v(ramp)
vclkunit clkunit 0     pulse(0 1 0 1n 1n 249n 500n)
bclk     clksrc 0      v = v(supply)*v(clkunit)

* reset held from the start and dropped at the falling CLK edge at 10.25 us
vrstunit rstunit 0     pwl(0 1 10.25u 1 10.251u 0)
brst     rstsrc 0      v = v(supply)*v(rstunit)

* --------------------------------------------------------------------------
* Two macros, each with its own pin impedances
* --------------------------------------------------------------------------
.include circuits/modulator.spice
.subckt bench_macro supply refp refn cmsrc inpsrc innsrc clksrc rstsrc d
rsupply  supply vdd    10
ibench   ibias  0      pwl(0 0 1u 10u)
rbench   ibias  0      1meg
rvrefp   refp   vrefp  50
rvrefn   refn   vrefn  50
rvcm     cmsrc  vcm    50
rinp     inpsrc inp    1k
rinn     innsrc inn    1k
rclk     clksrc clk    50
rrst     rstsrc rst    50
* trim at mid-scale, 10000
rtrim0   0      trim0  1k
rtrim1   0      trim1  1k
rtrim2   0      trim2  1k
rtrim3   0      trim3  1k
rtrim4   supply trim4  1k
xmod     inp inn vrefp vrefn vcm ibias clk rst trim0 trim1 trim2 trim3 trim4 d vdd 0 modulator
cpin     d      0      20f
.ends bench_macro

xlow     supply refp refn cmsrc inpsrc innsrc clksrc rstsrc dlow  bench_macro
xhigh    supply refp refn cmsrc inpsrc innsrc clksrc rstsrc dhigh bench_macro

.ic v(xlow.xmod.sp)=0 v(xlow.xmod.sn)=0 v(xhigh.xmod.sp)=1.8 v(xhigh.xmod.sn)=1.8

.control
set num_threads=1
save v(supply) v(xlow.clk) v(dlow) v(xlow.xmod.reset) v(xhigh.clk) v(dhigh) v(xhigh.xmod.reset)

* A summer that kept its start charge would differ from decision 0 on, so
* decisions 0 to 31 are compared and the run ends after decision 31 at
* 27 us. Steps of up to 10 ns, twice those of the modulator bench, keep
* the doubled circuit affordable, and both macros take the same steps.
tran 1n 27.1u 0 10n

set wr_singlescale
set wr_vecnames
wrdata summer_start.txt v(supply) v(xlow.clk) v(dlow) v(xlow.xmod.reset)
+ v(xhigh.clk) v(dhigh) v(xhigh.xmod.reset)
.endc

.end
