* summer_start: bitstreams with the summer top plates started at 0 V and 1.8 V
* ==========================================================================
* summer_start.sp    one macro run from two summer start states
* ==========================================================================

.param differential = 0.2
.param inp_level = {0.9 + differential/2}
.param inn_level = {0.9 - differential/2}
.param top_start = 0

* --------------------------------------------------------------------------
* Supply ramp and bench sources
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

* reset held from the start and dropped at the falling CLK edge at 10.25 us
vrstunit rstunit 0     pwl(0 1 10.25u 1 10.251u 0)
brst     rstsrc 0      v = v(supply)*v(rstunit)
rrst     rstsrc rst    50

binp     inpsrc 0      v = inp_level*v(ramp)
binn     innsrc 0      v = inn_level*v(ramp)
rinp     inpsrc inp    1k
rinn     innsrc inn    1k

* trim at mid-scale, 10000
rtrim0   trim0  0      1k
rtrim1   trim1  0      1k
rtrim2   trim2  0      1k
rtrim3   trim3  0      1k
rtrim4   supply trim4  1k

* --------------------------------------------------------------------------
* Macro
* --------------------------------------------------------------------------
.include circuits/modulator.spice
xmod     inp inn vrefp vrefn vcm ibias clk rst trim0 trim1 trim2 trim3 trim4 d vdd 0 modulator
cpin     d      0      20f

* summer top plates, 0 V in the first run and 1.8 V in the second
.ic v(xmod.sp)={top_start} v(xmod.sn)={top_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(clk) v(d) v(xmod.reset)

* Decision 0 falls at 11.5 us, so the last counted one, 143, at 83 us
tran 1n 83.1u 0 5n
wrdata summer_start_low.txt v(supply) v(clk) v(d) v(xmod.reset)

* same macro and mismatch, summer top plates started high
alterparam top_start = 1.8
reset
tran 1n 83.1u 0 5n
wrdata summer_start_high.txt v(supply) v(clk) v(d) v(xmod.reset)
.endc

.end
