* modulator: whole modulator on transistors at one DC input
* ==========================================================================
* modulator.sp    bitstream, power and start-up at a DC input
* ==========================================================================

.param code = 16
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16)}
.param differential = {vin}
.param inp_level = {0.9 + differential/2}
.param inn_level = {0.9 - differential/2}

* --------------------------------------------------------------------------
* Supply ramp and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0      pwl(0 0 1u {vdd})
rsupply  supply vdd    10
vramp    ramp   0      pwl(0 0 1u 1)

* bias current follows the ramp so that the pin never swings below ground
ibench   ibias  0      pwl(0 0 1u 10u)
rbench   ibias  0      1meg

* references and input rise with the supply, so that no pin is driven
* above an unpowered macro
vvrefp   refp   refpr  0
brefp    refpr  0      v = 1.35*v(ramp)
rvrefp   refp   vrefp  50
vvrefn   refn   refnr  0
brefn    refnr  0      v = 0.45*v(ramp)
rvrefn   refn   vrefn  50
vvcm     cmsrc  cmr    0
bcm      cmr    0      v = 0.9*v(ramp)
rvcm     cmsrc  vcm    50

* clock scaled to the supply during the ramp, 1 ns edges
vclkunit clkunit 0     pulse(0 1 0 1n 1n 249n 500n)
bclk     clksrc 0      v = v(supply)*v(clkunit)
rclk     clksrc clk    50

* reset held from the start and dropped at the falling CLK edge at 10.25 us
vrstunit rstunit 0     pwl(0 1 10.25u 1 10.251u 0)
brst     rstsrc 0      v = v(supply)*v(rstunit)
rrst     rstsrc rst    50

* differential input, 1 kOhm per side
binp     inpsrc 0      v = inp_level*v(ramp)
binn     innsrc 0      v = inn_level*v(ramp)
rinp     inpsrc inp    1k
rinn     innsrc inn    1k

* trim code, 1 kOhm per pin
* The bits are taken as .params. Written as braces inside the B-source
* expression, they came out as 12.8, 6.4, 3.2 and 1.6 V for code 10000.
btrim0   tsrc0  0      v = v(supply)*bit0
btrim1   tsrc1  0      v = v(supply)*bit1
btrim2   tsrc2  0      v = v(supply)*bit2
btrim3   tsrc3  0      v = v(supply)*bit3
btrim4   tsrc4  0      v = v(supply)*bit4
rtrim0   tsrc0  trim0  1k
rtrim1   tsrc1  trim1  1k
rtrim2   tsrc2  trim2  1k
rtrim3   tsrc3  trim3  1k
rtrim4   tsrc4  trim4  1k

* --------------------------------------------------------------------------
* Macro
* --------------------------------------------------------------------------
.include circuits/modulator.spice
xmod     inp inn vrefp vrefn vcm ibias clk rst trim0 trim1 trim2 trim3 trim4 d vdd 0 modulator
cpin     d      0      20f

.control
set num_threads=1
save v(supply) v(clk) v(d) v(xmod.reset) v(ibias) v(refp) v(refn) v(cmsrc)
+ v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
+ i(vsupply) i(vvrefp) i(vvrefn) i(vvcm)

* Decision 0 falls at 11.5 us, so the last counted one, 143, at 83 us
tran 1n 83.1u 0 20n

let cm1 = (v(xmod.x1p) + v(xmod.x1n))/2
let cm2 = (v(xmod.x2p) + v(xmod.x2n))/2
let reset = v(xmod.reset)
let power = -(v(supply)*i(vsupply) + v(refp)*i(vvrefp) + v(refn)*i(vvrefn) + v(cmsrc)*i(vvcm)) - v(ibias)*10u
set wr_singlescale
set wr_vecnames
let x1 = v(xmod.x1p) - v(xmod.x1n)
let x2 = v(xmod.x2p) - v(xmod.x2n)
wrdata modulator.txt v(supply) v(clk) v(d) reset cm1 cm2 power x1 x2
.endc

.end
