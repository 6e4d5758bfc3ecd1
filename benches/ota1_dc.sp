* ota1_dc: first OTA settled transfer curve over all 32 trim codes
* ==========================================================================
* ota1_dc.sp    ota1 gain, hysteresis, fold and margins
* ==========================================================================

* Bias and clock generator schematics. A configuration that lists them as
* cells replaces these copies with its own.
.include circuits/bias.spice
.include circuits/clockgen.spice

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
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias
xclk     clk 0 d db ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe selp selpb seln selnb
+        reset resetb vdd 0 clockgen
xdut     inp inn outp outn cmo ibias1 ph1 ph2 ph1b ph2b trim0 trim1 trim2 trim3 trim4 vdd 0 ota1

* next-stage load: Cs2, summer C1 and wiring per side
cloadp   outp   0     0.5p
cloadn   outn   0     0.5p

* --------------------------------------------------------------------------
* Replicas for the margins
* --------------------------------------------------------------------------
* Each replica copies the terminal voltages of one ota1 device through
* controlled sources and reports its Vdsat. Node names survive extraction
* while device names inside ota1 do not, so @m probes into xdut cannot be
* used. The sizes are those of xmtail and xmin1/2 in circuits/ota1.spice.
etlsrc   tlsrc  0     vdd       0 1
etlgate  tlgate 0     ibias1    0 1
etldrn   tldrn  0     xdut.tail 0 1
* replica of circuits/ota1.spice xmtail
xreptail tldrn  tlgate tlsrc tlsrc sky130_fd_pr__pfet_01v8_lvt w=240 l=4 as=69.6 ad=69.6 ps=480.6 pd=480.6

eprsrc   prsrc  0     xdut.tail 0 1
eprgate1 prg1   0     inp       0 1
eprdrn1  prd1   0     outn      0 1
eprgate2 prg2   0     inn       0 1
eprdrn2  prd2   0     outp      0 1
* replica of circuits/ota1.spice xmin1
xrepin1  prd1   prg1  prsrc prsrc sky130_fd_pr__pfet_01v8_lvt w=240 l=4 as=69.6 ad=69.6 ps=480.6 pd=480.6
* replica of circuits/ota1.spice xmin2
xrepin2  prd2   prg2  prsrc prsrc sky130_fd_pr__pfet_01v8_lvt w=240 l=4 as=69.6 ad=69.6 ps=480.6 pd=480.6

* --------------------------------------------------------------------------
* CMFB node tie for the noise step
* --------------------------------------------------------------------------
* The CMFB node floats while the clocks are held, so an operating point
* can't find it. The 1 MH tie holds it at its settled value for the noise
* step only, and stays open behind 1 TOhm in every transient.
ltie     xdut.ctrl tie   1e6
rtie     tie    anchor 1e12
vanchor  anchor 0      dc 0.85

.control
set num_threads=1
save v(outp) v(outn) v(cmi) v(high) v(vdd) v(xdut.tail) v(xdut.ctrl)
save @m.xreptail.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrepin1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrepin2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* --------------------------------------------------------------------------
* Schedule
* --------------------------------------------------------------------------
* Every boundary lies 100 ns into a clock period, while the clock is high,
* so gating it never cuts a phase short. The largest time step, 200 ns, is
* under half a period, so that no clock phase can be stepped over.
*
* The smooth clock sets no breakpoints, and a clock generator that
* converges at once was crossed within one step of 40 to 60 ns, phases and
* non-overlap included, which left the CMFB refresh unresolved. Every
* clock edge of a running interval therefore gets three breakpoints, from
* stops on equality at its centre and edgewin either side. ngspice writes
* a number into a command ($&) with six digits, so edgewin stays 10 ns to
* keep the three apart past 1 ms. A missed equality stop does no harm
* here, since only its breakpoint is wanted.
*
* Each hold ends on "stop when time ge". A stop on equality is missed
* whenever ngspice lands a few ps short of the breakpoint and counts it as
* reached, and the transient then runs on to its end, so that every later
* step reads the same last point.
*
* With the clocks held, the differential output settles with one time
* constant that grows with the gain, about 0.4 us at 43 dB and 2 to 3 us
* above 50 dB. Each reading therefore also takes the output one, two and
* three half-cycles before the end of its hold, and extrapolates the
* settled value from the last three (Aitken) where the steps between them
* shrink by one ratio, under ratio, within agree. Far from the trip the
* output moves by less than the solver's tolerance, and three readings
* alone took that noise for settling.
let tclk       = 500n
let edgewin    = 10n
let t          = 100n
let refresh    = 1
let approach   = 1
let settle     = 4
let look       = 40
let ratio      = 0.9
let agree      = 0.15
let steps      = 5
let stepsfirst = 12
let wide       = 12m
let narrow     = 0.15m
let halfstep   = 10u
let span       = 0.45
let hold       = 4
let railhold   = 40
let outstep    = 5m
let outfar     = 30m
let nearout    = 0.6
let inmax      = 30m
let inmin      = 10u
let seglen     = 4
let gridsize   = 2000

* The model benches run a copy with codes 15 and 16 alone and short = 1,
* which stops after the curve, the offsets and the noise step.
let firstcode  = 0
let lastcode   = 31
let short      = 0

let code       = firstcode
let previous   = 0
let before     = 0
let triplist   = vector(32)
let slopelist  = vector(32)
let steeplist  = vector(32)
let worst      = -1
let folded     = 0
let search     = 1

echo "ota1_dc samples" > ota1_dc.txt

let edge = tclk/2
let t = t + 20*tclk
while edge < t
  let mark = edge - edgewin
  stop when time = $&mark
  stop when time = $&edge
  let mark = edge + edgewin
  stop when time = $&mark
  let edge = edge + tclk/2
end
stop when time ge $&t
tran 2n 50m 0 200n
let now = time[length(time) - 1]
while now < t
  resume
  let now = time[length(time) - 1]
end
let vdd_value = v(high)[0]

* --------------------------------------------------------------------------
* Trip points and slopes, every code
* --------------------------------------------------------------------------
while code le lastcode

  * trim code
  let k = 0
  let rest = code
  while k < 5
    let level = (rest - 2*floor(rest/2))*vdd_value
    alter vtrim$&k dc = $&level
    let rest = floor(rest/2)
    let k = k + 1
  end

  * estimate from the last two codes
  let estimate = previous + (previous - before)
  let width = narrow
  let count = steps
  if code = firstcode
    let estimate = previous
    if search = 1
      let estimate = 0
      let width = wide
      let count = stepsfirst
    end
  end
  if code = firstcode + 1
    let estimate = previous
  end

  * CMFB refresh at the estimate
  alter vdiff dc = $&estimate
  alter vrun dc = 1
  * clock edges
  let edge = t + tclk/2 - 100n
  let t = t + refresh*tclk
  delete all
  while edge < t
    let mark = edge - edgewin
    stop when time = $&mark
    stop when time = $&edge
    let mark = edge + edgewin
    stop when time = $&mark
    let edge = edge + tclk/2
  end
  stop when time ge $&t
  let now = 0
  while now < t
    resume
    let now = time[length(time) - 1]
  end
  alter vrun dc = 0

  * bracket, widened until the output changes sign across it
  let lower = estimate - width
  let upper = estimate + width
  let bracketed = 0
  let tries = 0
  while bracketed = 0
    let ends = vector(2)
    let ends[0] = lower
    let ends[1] = upper
    let edges = vector(2)
    let e = 0
    while e < 2
      let point = ends[e]
      alter vdiff dc = $&point
      let t = t + settle*tclk
      delete all
      stop when time ge $&t
      resume
      let n = length(time) - 1
      let recent = time[n-look,n]
      let trace = v(outp)[n-look,n] - v(outn)[n-look,n]
      if recent[0] > t - 3*tclk
        echo "ota1_dc: too few time points before $&t s"
        quit 1
      end
      let reads = vector(4)
      let reads[3] = trace[look]
      let idx = 0
      while idx < 3
        let when = t - (3 - idx)*tclk
        let m = mean(recent le when)*(look + 1) - 1
        let share = (when - recent[m])/(recent[m+1] - recent[m])
        let reads[idx] = trace[m] + (trace[m+1] - trace[m])*share
        let idx = idx + 1
      end
      let out = reads[3]
      let step0 = reads[1] - reads[0]
      let step1 = reads[2] - reads[1]
      let step2 = reads[3] - reads[2]
      if step0*step1 > 0
        if step1*step2 > 0
          if abs(step2/step1 - step1/step0) < agree
            if step2/step1 < ratio
              let out = reads[3] - step2*step2/(step2 - step1)
            end
          end
        end
      end
      let edges[e] = out
      let e = e + 1
    end
    let outlower = edges[0]
    let outupper = edges[1]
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
      echo "ota1_dc: no sign change from $&lower to $&upper V at code $&code"
      quit 1
    end
  end
  let bottom = lower
  let top = upper

  * Rising then falling bisection, each step approached from its side.
  * The approach is left out where the last point already lies there.
  let position = upper
  let trips = vector(2)
  let side = 0
  while side < 2
    let lower = bottom
    let upper = top
    let k = 0
    while k < count
      let middle = (lower + upper)/2
      let origin = lower
      if side = 1
        let origin = upper
      end
      if origin ne position
        alter vdiff dc = $&origin
        let t = t + approach*tclk
        delete all
        stop when time ge $&t
        resume
      end
      alter vdiff dc = $&middle
      let position = middle
      let t = t + settle*tclk
      delete all
      stop when time ge $&t
      resume
      let n = length(time) - 1
      let recent = time[n-look,n]
      let trace = v(outp)[n-look,n] - v(outn)[n-look,n]
      if recent[0] > t - 3*tclk
        echo "ota1_dc: too few time points before $&t s"
        quit 1
      end
      let reads = vector(4)
      let reads[3] = trace[look]
      let idx = 0
      while idx < 3
        let when = t - (3 - idx)*tclk
        let m = mean(recent le when)*(look + 1) - 1
        let share = (when - recent[m])/(recent[m+1] - recent[m])
        let reads[idx] = trace[m] + (trace[m+1] - trace[m])*share
        let idx = idx + 1
      end
      let out = reads[3]
      let step0 = reads[1] - reads[0]
      let step1 = reads[2] - reads[1]
      let step2 = reads[3] - reads[2]
      if step0*step1 > 0
        if step1*step2 > 0
          if abs(step2/step1 - step1/step0) < agree
            if step2/step1 < ratio
              let out = reads[3] - step2*step2/(step2 - step1)
            end
          end
        end
      end
      if out > 0
        let upper = middle
      else
        let lower = middle
      end
      let k = k + 1
    end
    let trips[side] = (lower + upper)/2
    let side = side + 1
  end
  let rising = trips[0]
  let falling = trips[1]

  * The first code is searched twice, over the wide bracket and then over
  * the narrow one around the trip found. From the wide bracket the early
  * steps start near a rail, and at 55 dB and more the output had not
  * settled from there by the end of its hold, which showed as a gap of up
  * to 0.19 mV at the first code alone.
  if search = 1
    let previous = (rising + falling)/2
    let search = 0
    continue
  end

  * Slope points at the trip plus and minus halfstep, reached once from
  * below and once from above. Each approach starts outside the gap found
  * above, so that a folded curve shows its two branches.
  let trip = (rising + falling)/2
  let gap = abs(rising - falling)
  let reach = 3*halfstep + gap
  let below = trip - halfstep
  let above = trip + halfstep
  let points = vector(6)
  let points[0] = trip - reach
  let points[1] = below
  let points[2] = above
  let points[3] = trip + reach
  let points[4] = above
  let points[5] = below
  let outs = vector(6)
  let k = 0
  while k < 6
    let point = points[k]
    alter vdiff dc = $&point
    let wait = settle
    if k - 3*floor(k/3) = 0
      let wait = approach
    end
    let t = t + wait*tclk
    delete all
    stop when time ge $&t
    resume
    if wait = settle
      let n = length(time) - 1
      let recent = time[n-look,n]
      let trace = v(outp)[n-look,n] - v(outn)[n-look,n]
      if recent[0] > t - 3*tclk
        echo "ota1_dc: too few time points before $&t s"
        quit 1
      end
      let reads = vector(4)
      let reads[3] = trace[look]
      let idx = 0
      while idx < 3
        let when = t - (3 - idx)*tclk
        let m = mean(recent le when)*(look + 1) - 1
        let share = (when - recent[m])/(recent[m+1] - recent[m])
        let reads[idx] = trace[m] + (trace[m+1] - trace[m])*share
        let idx = idx + 1
      end
      let out = reads[3]
      let step0 = reads[1] - reads[0]
      let step1 = reads[2] - reads[1]
      let step2 = reads[3] - reads[2]
      if step0*step1 > 0
        if step1*step2 > 0
          if abs(step2/step1 - step1/step0) < agree
            if step2/step1 < ratio
              let out = reads[3] - step2*step2/(step2 - step1)
            end
          end
        end
      end
      let outs[k] = out
    end
    let k = k + 1
  end
  let outa = outs[1]
  let outb = outs[2]
  let outc = outs[4]
  let outd = outs[5]
  echo "code $&code $&rising $&falling $&below $&outa $&above $&outb $&above $&outc $&below $&outd" >> ota1_dc.txt

  * Rising and falling slopes set the gain. The crossed slope compares
  * the point above the trip reached from below with the point below it
  * reached from above, and turns negative where the curve folds.
  let rise = (outb - outa)/(above - below)
  let fall = (outc - outd)/(above - below)
  let cross = (outb - outd)/(above - below)
  let least = rise
  if fall < least
    let least = fall
  end
  let steepest = rise
  if fall > steepest
    let steepest = fall
  end
  let slopelist[code] = least
  let steeplist[code] = steepest
  let lowest = least
  if cross < lowest
    let lowest = cross
  end
  if lowest le 0
    if folded = 0
      let worst = code
    end
    let folded = 1
  end
  if folded = 0
    if worst < 0
      let worst = code
    end
    if least > slopelist[worst]
      let worst = code
    end
  end

  if time[n] > t + tclk
    echo "ota1_dc: the transient passed a stop at $&t s, code $&code"
    quit 1
  end

  let tripmv = trip*1000
  let gapuv = gap*1e6
  echo "code $&code trip_mv $&tripmv gap_uv $&gapuv slopes $&rise $&fall $&cross"
  let triplist[code] = trip
  let before = previous
  let previous = trip
  let code = code + 1
end

* --------------------------------------------------------------------------
* Large-signal curve and margins at code 10000
* --------------------------------------------------------------------------
* Inputs that give x1 of -0.4, -0.2, 0.2 and 0.4 V, for the model's first
* integrator. At the x1 peak the tail and pair replicas give the margins.
let k = 0
let rest = 16
while k < 5
  let level = (rest - 2*floor(rest/2))*vdd_value
  alter vtrim$&k dc = $&level
  let rest = floor(rest/2)
  let k = k + 1
end
let centre = triplist[16]
alter vdiff dc = $&centre
alter vrun dc = 1
* clock edges
let edge = t + tclk/2 - 100n
let t = t + refresh*tclk
delete all
while edge < t
  let mark = edge - edgewin
  stop when time = $&mark
  stop when time = $&edge
  let mark = edge + edgewin
  stop when time = $&mark
  let edge = edge + tclk/2
end
stop when time ge $&t
let now = 0
while now < t
  resume
  let now = time[length(time) - 1]
end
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
    stop when time ge $&t
    resume
    let n = length(time) - 1
    let recent = time[n-look,n]
    let trace = v(outp)[n-look,n] - v(outn)[n-look,n]
    if recent[0] > t - 3*tclk
      echo "ota1_dc: too few time points before $&t s"
      quit 1
    end
    let reads = vector(4)
    let reads[3] = trace[look]
    let idx = 0
    while idx < 3
      let when = t - (3 - idx)*tclk
      let m = mean(recent le when)*(look + 1) - 1
      let share = (when - recent[m])/(recent[m+1] - recent[m])
      let reads[idx] = trace[m] + (trace[m+1] - trace[m])*share
      let idx = idx + 1
    end
    let out = reads[3]
    let step0 = reads[1] - reads[0]
    let step1 = reads[2] - reads[1]
    let step2 = reads[3] - reads[2]
    if step0*step1 > 0
      if step1*step2 > 0
        if abs(step2/step1 - step1/step0) < agree
          if step2/step1 < ratio
            let out = reads[3] - step2*step2/(step2 - step1)
          end
        end
      end
    end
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

  if abs(target) > 0.3
    let point = curve[j]
    alter vdiff dc = $&point
    let t = t + settle*tclk
    delete all
    stop when time ge $&t
    resume
    let n = length(time) - 1
    let x1 = v(outp)[n] - v(outn)[n]
    let tailsd = v(vdd)[n] - v(xdut.tail)[n]
    let sd1 = v(xdut.tail)[n] - v(outn)[n]
    let sd2 = v(xdut.tail)[n] - v(outp)[n]
    let sat = @m.xreptail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let tailsat = abs(sat[n])
    let sat = @m.xrepin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let sat1 = abs(sat[n])
    let sat = @m.xrepin2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let sat2 = abs(sat[n])
    echo "peak $&x1 $&tailsd $&tailsat $&sd1 $&sat1 $&sd2 $&sat2" >> ota1_dc.txt
  end
  let j = j + 1
end
let edgelow = 20*log10(0.2/abs(curve[1] - curve[0]))
let edgehigh = 20*log10(0.2/abs(curve[3] - curve[2]))
echo "incremental gain from 0.2 to 0.4 V in dB $&edgelow and $&edgehigh"
let offsetmv = (triplist[15] + triplist[16])/2*1000
let stepmv = (triplist[16] - triplist[15])*1000
echo "offset_mid_mv $&offsetmv step_mv $&stepmv"

* --------------------------------------------------------------------------
* Input-referred noise at the trip of code 10000, short mode
* --------------------------------------------------------------------------
* The bench's 1 kOhm input resistors are shorted for the noise step, so
* that only the macro's own devices are counted.
if short = 1
  let centre = triplist[16]
  alter vdiff dc = $&centre
  alter vrun dc = 1
  * clock edges
  let edge = t + tclk/2 - 100n
  let t = t + refresh*tclk
  delete all
  while edge < t
    let mark = edge - edgewin
    stop when time = $&mark
    stop when time = $&edge
    let mark = edge + edgewin
    stop when time = $&mark
    let edge = edge + tclk/2
  end
  stop when time ge $&t
  let now = 0
  while now < t
    resume
    let now = time[length(time) - 1]
  end
  alter vrun dc = 0
  let t = t + settle*tclk
  delete all
  stop when time ge $&t
  resume
  let n = length(time) - 1
  let ctrlheld = v(xdut.ctrl)[n]
  let outheld = (v(outp)[n] - v(outn)[n])*1000
  echo "noise point ctrl $&ctrlheld output_mv $&outheld"
  alter vanchor dc = $&ctrlheld
  alter rtie = 1e-3
  alter rinp = 1e-3
  alter rinn = 1e-3
  alter @vdiff[acmag] = 1
  delete all
  noise v(outp,outn) vdiff dec 10 10 1meg
  let cin = @m.xrepin1.msky130_fd_pr__pfet_01v8_lvt[cgg]
  echo "input_capacitance $&cin"
  setplot noise1
  wrdata ota1_noise.txt inoise_spectrum
  echo "short mode done"
  quit 0
end

* --------------------------------------------------------------------------
* Sweep of ±0.45 V both ways at the code of highest alpha
* --------------------------------------------------------------------------
* The code of highest alpha is taken as the code of greatest slope, or the
* first code with a slope of zero or below. The input rises in segments
* of seglen steps. Each step is sized from the last slopes so that the
* output moves by about outstep near the trip, and below the trip no
* coarser than the code's slope allows. Each segment is then retraced
* downwards over the same inputs before the input returns to its top.
* While the clocks are held the CMFB node leaks, and at 125 C the output
* drifts by up to 0.1 mV per us. Retracing segment by segment keeps the
* two readings of each input under 20 us apart, so that the drift cannot
* pass for two branches. A fold is still caught, because the
* segment that holds its upper turning point is retraced on the other
* branch.
let k = 0
let rest = worst
while k < 5
  let level = (rest - 2*floor(rest/2))*vdd_value
  alter vtrim$&k dc = $&level
  let rest = floor(rest/2)
  let k = k + 1
end
let centre = triplist[worst]
let steep = steeplist[worst]
if steep < 1
  let steep = 1
end
let band = nearout/steep
echo "sweep code $&worst, slope $&steep" >> ota1_dc.txt
echo "sweep at code $&worst, the code of highest alpha"
alter vdiff dc = $&centre
alter vrun dc = 1
* clock edges
let edge = t + tclk/2 - 100n
let t = t + refresh*tclk
delete all
while edge < t
  let mark = edge - edgewin
  stop when time = $&mark
  stop when time = $&edge
  let mark = edge + edgewin
  stop when time = $&mark
  let edge = edge + tclk/2
end
stop when time ge $&t
let now = 0
while now < t
  resume
  let now = time[length(time) - 1]
end
alter vrun dc = 0

let grid = vector(gridsize)
let input = 0 - span
alter vdiff dc = $&input
let t = t + railhold*tclk
delete all
stop when time ge $&t
resume
let n = length(time) - 1
let out = v(outp)[n] - v(outn)[n]
echo "sweep up $&input $&out" >> ota1_dc.txt
let grid[0] = input
let count = 1
let slope = 0
let lastslope = 0
while input < span - 1n

  * rising steps
  let start = count - 1
  let j = 0
  while j < seglen
    let estimate = slope
    if lastslope > 0
      if slope > lastslope
        let estimate = slope*slope/lastslope
      end
    end
    if input < centre
      if input > centre - band
        if estimate < steep
          let estimate = steep
        end
      end
    end
    let target = outstep
    if abs(out) > nearout
      let target = outfar
    end
    let size = inmax
    if estimate > target/inmax
      let size = target/estimate
    end
    if input < centre - band
      if input + size > centre - band
        let size = centre - band - input
      end
    end
    if size < inmin
      let size = inmin
    end
    if input + size > span - inmin
      let size = span - input
    end
    let last = out
    let input = input + size
    alter vdiff dc = $&input
    let t = t + hold*tclk
    delete all
    stop when time ge $&t
    resume
    let n = length(time) - 1
    let recent = time[n-look,n]
    let trace = v(outp)[n-look,n] - v(outn)[n-look,n]
    if recent[0] > t - 3*tclk
      echo "ota1_dc: too few time points before $&t s"
      quit 1
    end
    let reads = vector(4)
    let reads[3] = trace[look]
    let idx = 0
    while idx < 3
      let when = t - (3 - idx)*tclk
      let m = mean(recent le when)*(look + 1) - 1
      let share = (when - recent[m])/(recent[m+1] - recent[m])
      let reads[idx] = trace[m] + (trace[m+1] - trace[m])*share
      let idx = idx + 1
    end
    let out = reads[3]
    let step0 = reads[1] - reads[0]
    let step1 = reads[2] - reads[1]
    let step2 = reads[3] - reads[2]
    if step0*step1 > 0
      if step1*step2 > 0
        if abs(step2/step1 - step1/step0) < agree
          if step2/step1 < ratio
            let out = reads[3] - step2*step2/(step2 - step1)
          end
        end
      end
    end
    let lastslope = slope
    let slope = abs(out - last)/size
    let grid[count] = input
    let count = count + 1
    if count > gridsize - 1
      echo "ota1_dc: the rising sweep took over $&gridsize steps"
      quit 1
    end
    let j = j + 1
    if input > span - 1n
      let j = seglen
    end
    if j < seglen
      echo "sweep up $&input $&out" >> ota1_dc.txt
    end
  end

  * falling steps over the same inputs
  let k = count - 2
  while k > start - 1
    let point = grid[k]
    alter vdiff dc = $&point
    let t = t + hold*tclk
    delete all
    stop when time ge $&t
    resume
    let n = length(time) - 1
    let recent = time[n-look,n]
    let trace = v(outp)[n-look,n] - v(outn)[n-look,n]
    if recent[0] > t - 3*tclk
      echo "ota1_dc: too few time points before $&t s"
      quit 1
    end
    let reads = vector(4)
    let reads[3] = trace[look]
    let idx = 0
    while idx < 3
      let when = t - (3 - idx)*tclk
      let m = mean(recent le when)*(look + 1) - 1
      let share = (when - recent[m])/(recent[m+1] - recent[m])
      let reads[idx] = trace[m] + (trace[m+1] - trace[m])*share
      let idx = idx + 1
    end
    let back = reads[3]
    let step0 = reads[1] - reads[0]
    let step1 = reads[2] - reads[1]
    let step2 = reads[3] - reads[2]
    if step0*step1 > 0
      if step1*step2 > 0
        if abs(step2/step1 - step1/step0) < agree
          if step2/step1 < ratio
            let back = reads[3] - step2*step2/(step2 - step1)
          end
        end
      end
    end
    echo "sweep down $&point $&back" >> ota1_dc.txt
    let k = k - 1
  end

  * Return to the top of the segment from below, and read it there. This
  * reading stands for the top on the way up, because it lies closest in
  * time to the falling reading of the same input in the next segment.
  alter vdiff dc = $&input
  let t = t + hold*tclk
  delete all
  stop when time ge $&t
  resume
  let n = length(time) - 1
  let recent = time[n-look,n]
  let trace = v(outp)[n-look,n] - v(outn)[n-look,n]
  if recent[0] > t - 3*tclk
    echo "ota1_dc: too few time points before $&t s"
    quit 1
  end
  let reads = vector(4)
  let reads[3] = trace[look]
  let idx = 0
  while idx < 3
    let when = t - (3 - idx)*tclk
    let m = mean(recent le when)*(look + 1) - 1
    let share = (when - recent[m])/(recent[m+1] - recent[m])
    let reads[idx] = trace[m] + (trace[m+1] - trace[m])*share
    let idx = idx + 1
  end
  let out = reads[3]
  let step0 = reads[1] - reads[0]
  let step1 = reads[2] - reads[1]
  let step2 = reads[3] - reads[2]
  if step0*step1 > 0
    if step1*step2 > 0
      if abs(step2/step1 - step1/step0) < agree
        if step2/step1 < ratio
          let out = reads[3] - step2*step2/(step2 - step1)
        end
      end
    end
  end
  echo "sweep up $&input $&out" >> ota1_dc.txt
end
let n = length(time) - 1
if time[n] > t + tclk
  echo "ota1_dc: the transient passed a stop at $&t s in the sweep"
  quit 1
end
echo "sweep of $&count inputs"
.endc

.end
