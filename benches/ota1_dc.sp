* ota1_dc: first OTA DC gain and hysteresis over all 32 trim codes
* ==========================================================================
* ota1_dc.sp    ota1 gain and hysteresis by bisection
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and bench sources
* --------------------------------------------------------------------------
vsupply  supply 0     {vdd}
rsupply  supply vdd   10
vhigh    high   0     {vdd}
ibench   ibias  0     10u
rbench   ibias  0     1meg

* The bench clock is gated by vrun so that it can be held high (ph1) while
* the bisection steps settle, and restarted between codes for the CMFB. It
* is a smooth square wave with 1 ns edges rather than a pulse source,
* because a pulse source would set two breakpoints per cycle while the
* clock is held and keep the time step small for the whole search.
vrun     run    0     dc 1
bclk     clkgate 0    v = v(high)*(1 - v(run)*(0.5 - 0.5*tanh(200*sin(2*pi*2e6*time))))
rclk     clkgate clk  50

* differential input around the bias block's cmi, 1 kOhm per side
vdiff    diff   0     dc 0
einp     inpsrc 0     vol = 'v(cmi) + v(diff)/2'
einn     innsrc 0     vol = 'v(cmi) - v(diff)/2'
rinp     inpsrc inp   1k
rinn     innsrc inn   1k

* trim code pins, 1 kOhm each
vtrim0   tsrc0  0     dc 0
vtrim1   tsrc1  0     dc 0
vtrim2   tsrc2  0     dc 0
vtrim3   tsrc3  0     dc 0
vtrim4   tsrc4  0     dc 0
rtrim0   tsrc0  trim0 1k
rtrim1   tsrc1  trim1 1k
rtrim2   tsrc2  trim2 1k
rtrim3   tsrc3  trim3 1k
rtrim4   tsrc4  trim4 1k

* comparator outputs held, DAC select idle
rdlow    d      0     1k
rdbhigh  db     high  1k

* --------------------------------------------------------------------------
* Circuit
* --------------------------------------------------------------------------
.include circuits/bias.spice
.include circuits/clockgen.spice

xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb vdd 0 clockgen
xdut     inp inn outp outn cmo ibias1 ph1 ph2 ph1b ph2b trim0 trim1 trim2 trim3 trim4 vdd 0 ota1

* next-stage load: Cs2, summer C1 and wiring per side
cloadp   outp   0     0.5p
cloadn   outn   0     0.5p

.control
set num_threads=1
save v(outp) v(outn) v(cmi) v(high)

* --------------------------------------------------------------------------
* Schedule
* --------------------------------------------------------------------------
* Every boundary lies 100 ns into a clock period, while the clock is high,
* so gating it never cuts a phase short. The largest time step, 200 ns, is
* under half a period, so that no clock phase can be stepped over.
let tclk      = 500n
let t         = 100n
let refresh   = 2
let approach  = 1
let settle    = 4
let gainwait  = 6
let steps     = 7
let stepsfirst = 12
let wide      = 12m
let narrow    = 0.3m
let delta     = 0.25m

let code      = 0
let previous  = 0
let before    = 0
let gainmin   = 1e9
let hystmax   = 0
let triplist  = vector(32)
let gainlist  = vector(32)

let t = t + 40*tclk
stop when time = $&t
tran 2n 50m 0 200n
let vdd_value = v(high)[0]

while code < 32

  * trim code
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  let level = bit0*vdd_value
  alter vtrim0 dc = $&level
  let level = bit1*vdd_value
  alter vtrim1 dc = $&level
  let level = bit2*vdd_value
  alter vtrim2 dc = $&level
  let level = bit3*vdd_value
  alter vtrim3 dc = $&level
  let level = bit4*vdd_value
  alter vtrim4 dc = $&level

  * estimate from the last two codes
  let estimate = previous + (previous - before)
  let width = narrow
  let count = steps
  if code = 0
    let estimate = 0
    let width = wide
    let count = stepsfirst
  end
  if code = 1
    let estimate = previous
  end

  * CMFB refresh at the estimate
  alter vdiff dc = $&estimate
  alter vrun dc = 1
  let t = t + refresh*tclk
  delete all
  stop when time = $&t
  resume
  alter vrun dc = 0

  * bracket check, widened until the output changes sign across it
  let lower = estimate - width
  let upper = estimate + width
  let bracketed = 0
  let tries = 0
  while bracketed = 0
    alter vdiff dc = $&lower
    let t = t + settle*tclk
    delete all
    stop when time = $&t
    resume
    let n = length(time) - 1
    let outlower = v(outp)[n] - v(outn)[n]
    alter vdiff dc = $&upper
    let t = t + settle*tclk
    delete all
    stop when time = $&t
    resume
    let n = length(time) - 1
    let outupper = v(outp)[n] - v(outn)[n]
    let bracketed = 1
    if outlower > 0
      let bracketed = 0
      let lower = lower - 2*width
    end
    if outupper < 0
      let bracketed = 0
      let upper = upper + 2*width
    end
    if bracketed = 0
      let width = 2*width
      let count = count + 1
      let tries = tries + 1
    end
    if tries > 6
      echo "no sign change found around the estimate at code $&code"
      quit 1
    end
  end
  let bottom = lower
  let top = upper

  * rising sweep
  let k = 0
  while k < count
    let middle = (lower + upper)/2
    alter vdiff dc = $&lower
    let t = t + approach*tclk
    delete all
    stop when time = $&t
    resume
    alter vdiff dc = $&middle
    let t = t + settle*tclk
    delete all
    stop when time = $&t
    resume
    let n = length(time) - 1
    let out = v(outp)[n] - v(outn)[n]
    if out > 0
      let upper = middle
    else
      let lower = middle
    end
    let k = k + 1
  end
  let rising = (lower + upper)/2

  * falling sweep
  let lower = bottom
  let upper = top
  let k = 0
  while k < count
    let middle = (lower + upper)/2
    alter vdiff dc = $&upper
    let t = t + approach*tclk
    delete all
    stop when time = $&t
    resume
    alter vdiff dc = $&middle
    let t = t + settle*tclk
    delete all
    stop when time = $&t
    resume
    let n = length(time) - 1
    let out = v(outp)[n] - v(outn)[n]
    if out > 0
      let upper = middle
    else
      let lower = middle
    end
    let k = k + 1
  end
  let falling = (lower + upper)/2

  * gain from two settled points about the trip
  let trip = (rising + falling)/2
  let point = trip - delta
  alter vdiff dc = $&point
  let t = t + gainwait*tclk
  delete all
  stop when time = $&t
  resume
  let n = length(time) - 1
  let outlow = v(outp)[n] - v(outn)[n]
  let point = trip + delta
  alter vdiff dc = $&point
  let t = t + gainwait*tclk
  delete all
  stop when time = $&t
  resume
  let n = length(time) - 1
  let outhigh = v(outp)[n] - v(outn)[n]
  let gain = (outhigh - outlow)/(2*delta)
  let gaindb = 20*log10(abs(gain))
  if gain < 0
    let gaindb = 0
  end

  let gap = abs(rising - falling)
  if gaindb < gainmin
    let gainmin = gaindb
  end
  if gap > hystmax
    let hystmax = gap
  end

  let tripmv = trip*1000
  let gapuv = gap*1e6
  echo "code $&code trip_mv $&tripmv gap_uv $&gapuv gain_db $&gaindb"
  let triplist[code] = trip
  let gainlist[code] = gaindb
  let before = previous
  let previous = trip
  let code = code + 1
end

* --------------------------------------------------------------------------
* Large-signal curve at code 10000
* --------------------------------------------------------------------------
* Inputs that give x1 of -0.4, -0.2, 0.2 and 0.4 V, for the model's first
* integrator and for the load saturation at the x1 peak.
let level = 0
alter vtrim0 dc = $&level
alter vtrim1 dc = $&level
alter vtrim2 dc = $&level
alter vtrim3 dc = $&level
let level = vdd_value
alter vtrim4 dc = $&level
let centre = triplist[16]
alter vdiff dc = $&centre
alter vrun dc = 1
let t = t + refresh*tclk
delete all
stop when time = $&t
resume
alter vrun dc = 0
let targets = vector(4)
let targets[0] = -0.4
let targets[1] = -0.2
let targets[2] = 0.2
let targets[3] = 0.4
let curve = vector(4)
let j = 0
while j < 4
  let target = targets[j]
  let lower = centre - 10m
  let upper = centre + 10m
  let k = 0
  while k < 12
    let middle = (lower + upper)/2
    alter vdiff dc = $&middle
    let t = t + settle*tclk
    delete all
    stop when time = $&t
    resume
    let n = length(time) - 1
    let out = v(outp)[n] - v(outn)[n]
    if out > target
      let upper = middle
    else
      let lower = middle
    end
    let k = k + 1
  end
  let curve[j] = (lower + upper)/2
  let inputmv = (curve[j] - centre)*1000
  echo "curve x1_v $&target input_mv $&inputmv"
  let j = j + 1
end
let edgelow = 20*log10(0.2/abs(curve[1] - curve[0]))
let edgehigh = 20*log10(0.2/abs(curve[3] - curve[2]))
echo "incremental gain from 0.2 to 0.4 V in dB $&edgelow and $&edgehigh"

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
let hystmv = hystmax*1000
let offsetmv = (triplist[15] + triplist[16])/2*1000
let stepmv = (triplist[16] - triplist[15])*1000
echo "offset_mid_mv $&offsetmv step_mv $&stepmv"
echo "gain_db = $&gainmin"
echo "hysteresis_mv = $&hystmv"
.endc

.end
