* summer_start: bitstreams with the summer top plates started at 0 V and 1.8 V
* ==========================================================================
* summer_start.sp    two macros that differ only in summer start state
* ==========================================================================

.param differential = 0.2

* --------------------------------------------------------------------------
* Supply ramp and bench sources, shared
* --------------------------------------------------------------------------
vsupply  supply 0      pwl(0 0 1u {vdd})
vramp    ramp   0      pwl(0 0 1u 1)
brefp    refp   0      v = 1.35*v(ramp)
brefn    refn   0      v = 0.45*v(ramp)
bcm      cmsrc  0      v = 0.9*v(ramp)
binp     inpsrc 0      v = {0.9 + differential/2}*v(ramp)
binn     innsrc 0      v = {0.9 - differential/2}*v(ramp)
vclkunit clkunit 0     pulse(0 1 0 1n 1n 249n 500n)
bclk     clksrc 0      v = v(supply)*v(clkunit)
btrimhi  trimhi 0      v = v(supply)

* --------------------------------------------------------------------------
* Two macros, each with its own pin impedances
* --------------------------------------------------------------------------
.include circuits/modulator.spice
.subckt bench_macro supply refp refn cmsrc inpsrc innsrc clksrc trimhi d
rsupply  supply vdd    10
ibench   ibias  0      pwl(0 0 1u 10u)
rbench   ibias  0      1meg
rvrefp   refp   vrefp  50
rvrefn   refn   vrefn  50
rvcm     cmsrc  vcm    50
rinp     inpsrc inp    1k
rinn     innsrc inn    1k
rclk     clksrc clk    50
rtrim0   0      trim0  1k
rtrim1   0      trim1  1k
rtrim2   0      trim2  1k
rtrim3   0      trim3  1k
rtrim4   trimhi trim4  1k
xmod     inp inn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3 trim4 d vdd 0 modulator
cpin     d      0      20f
.ends bench_macro

xlow     supply refp refn cmsrc inpsrc innsrc clksrc trimhi dlow  bench_macro
xhigh    supply refp refn cmsrc inpsrc innsrc clksrc trimhi dhigh bench_macro

.ic v(xlow.xmod.sp)=0 v(xlow.xmod.sn)=0 v(xhigh.xmod.sp)=1.8 v(xhigh.xmod.sn)=1.8

.control
set num_threads=1
save v(supply) v(clksrc) v(dlow) v(dhigh)
tran 1n 75.5u 0 5n
set wr_singlescale
set wr_vecnames
wrdata summer_start.txt v(supply) v(clksrc) v(dlow) v(dhigh)
.endc

.end
