===========================================================
Design notes of the modulator
===========================================================

1. Purpose
==========

Each design failure met while the modulator was built is kept here with its
cause and its fix, in the order in which it was found. A row of the
specification that is still missed is recorded with every attempt to meet
it.

2. Notes
========

2.1 Trim steps uneven with widened devices
------------------------------------------

The first trim array scaled each bit's current sink by width (0.5 um to
8 um at L = 8 um). ``ota1_dc`` at tt measured steps from 0.40 mV to 2.03 mV
between codes, with the largest at the 01111 to 10000 transition. The kit's
models are binned by width, so devices of different widths do not carry
currents in proportion to their widths. A second attempt used ``nf`` on one
instance, which bins by total width as well and gave steps from 0.03 mV to
1.6 mV. The fix builds every bit and the trim reference from 1 um units at
L = 8 um, repeated with the kit's ``m`` and ``mult``. The steps are now
0.516 mV within 2 % over the whole range.

2.2 DC gain of ota1 short of its design target
----------------------------------------------

The LVT PMOS input pair reaches a transconductance efficiency of only about
12 per volt at 20 uA and W/L = 50, and its output resistance at L = 4 um
corresponds to an Early voltage near 20 V. With the current sources at
L = 8 um and the diode and cross-coupled loads at a few tenths of a uA, the
gain at tt is 43.3 dB, against a design target of 50 dB and a row limit of
40 dB. A longer input pair raises the gain by about 1 dB for each um but
adds input capacitance, which lowers the feedback factor and slows the
first integrator past its 25 ns time-constant budget. The first cut keeps
W/L = 200/4. The remaining margin over 40 dB is to be confirmed at every
corner with mismatch.

2.3 OTA input common mode lost with an idle DAC
-----------------------------------------------

The first ``ota1_loop`` deck held D and DB low so that x1 would stay near
zero. The bottom plates of Cs1 then floated during ph2, the input common
mode of ota1 was no longer pulled back to ``cmi`` each cycle, and switch
leakage walked it down to 48 mV. The pair left saturation and the loop gain
read -9 dB. The deck now alternates D, so that x1 ends each pair of cycles
at zero and the input common mode returns to within 25 mV of ``cmi``. In
the modulator the DAC is never idle, so the macro itself is not affected.

2.4 Operating point of a held switched-capacitor loop
-----------------------------------------------------

Tying the floating nodes (OTA inputs, CMFB node, summer top plates) to their
settled values with 1 TOhm resistors did not hold them in the operating
point of the AC analysis. Subthreshold leakage of the open switches, a few
nA, set those nodes instead and drove the outputs to a rail. The loop decks
now tie each node through a 1 MH inductor, which is a short at DC and open
at every frequency of interest. A 1 TOhm resistor in series keeps the tie
open during the transient and is shorted by ``alter`` before the AC runs.

2.5 Integrator sign
-------------------

With Cs1p switched onto the OTA input that feeds ``outn`` through Ci1p, x1
fell with the input, because the delaying integrator does not invert. The
sampling capacitors of both integrators now land on the opposite OTA input
(Cs1p on ``ota_inn``), and the resonator capacitors on the input opposite to
Cs1. A scratch run with ideal OTAs gave steps within 0.15 % of
a1 (u - v) 0.9 V.

2.6 Comparator decisions lost to unequal latch loading
------------------------------------------------------

The NAND inputs of the SR latch loaded the two latch nodes differently
depending on the held state, and with 1 mV inputs the comparator repeated
its last answer. An inverter on each latch node now drives the SR latch.
The decision takes 0.7 ns at tt and 1.3 ns at ss and -40 C for 1 mV.

2.7 First integrator step under a forced D pattern
--------------------------------------------------

A first ``int1_step`` deck forced D with a fixed pattern that should have
walked x1 through 0.3 V, 0.15 V and 0 V. Without the loop, small charge
errors accumulated and x1 drifted by 12 mV per cycle, so the step that was
measured did not start from zero. The bench now runs the whole modulator at
u = 1/3, where every cycle with D = 0 steps x1 by 0.3 V and the loop keeps
x1 bounded, and measures the first such step after cycle 24.

2.8 Start-up close to its limit
-------------------------------

With the CMFB flying capacitors at half the sense capacitors, each cycle
removed only a third of the output common-mode error, and the first
modulator runs at tt settled in 7.60 us against the 8 us limit. The flying
capacitors are now equal to the sense capacitors in both OTAs.

2.9 Diode loads in weak inversion
---------------------------------

The first loads ran the diode and cross-coupled devices at 0.2 uA with
W = 0.6 um and L = 8 um, which puts them in weak inversion. Their currents
grow exponentially with the output swing, so the output common mode fell by
87 mV at x1 = 0.4 V with the CMFB node frozen. At ss_cold with a 0.45 V
input, the common mode of ota2 dipped by 26 mV over a few cycles as x2
swung, and the start-up figure of that run reached the end of the run. The
diode and cross-coupled devices are now 0.5 um and 0.42 um wide at
L = 16 um, near 0.1 uA. With the CMFB node frozen, the shift at 0.4 V is
55 mV, and the incremental gain between x1 = 0.2 V and 0.4 V is within
1 dB of the small-signal gain at tt. The sense capacitors of ota2 were also
doubled to 0.5 pF, so that the loop holds the common mode within a cycle.

2.10 Model bin with negative channel-length modulation
------------------------------------------------------

The cross-coupled devices were first set to L = 19 um to give alpha by
length. At the ss corner the kit's bin for W = 0.42 um and L of 19 um or
more has a negative Pclm, which BSIM4 refuses. signoff runs ngspice with
model checks off, so the runs went on with an invalid output conductance.
The cross-coupled devices are now L = 16 um and alpha is set by width
(0.42 um against 0.5 um). Every MOSFET geometry in ``circuits/`` was then
checked with model checks on at tt, ss and ff at -40, 27 and 125 C, and
all of them pass.

2.11 Bitstream depends on the summer's start state
--------------------------------------------------

``summer_start`` runs two macros whose summer top plates start at 0 V and
at 1.8 V. The first decisions come during the supply ramp, before the ph2
reset switches conduct well, so they differ between the two macros. The
loop never forgets its state, and the two bitstreams stay different: 47 of
the 128 counted decisions differ at tt, while the sinc2 means are 0.2221
and 0.2216 against an ideal 0.2222. A control run with both macros started
at 0 V gives identical bitstreams, so the difference comes from the start
state and not from the simulator. The fix is the RST pin, which holds the
comparator and the integrators in reset until the supply and bias are up
(2.23).

2.12 First integrator settling at ss_hot
----------------------------------------

The 0.1 % settling row is held at ss_hot (1.62 V, 125 C) against 200 ns.

- Attempt 1, ota1 at 80 uA with a 200/4 input pair: 189 ns with the first
  loads, then 219 ns once the loads left weak inversion (2.9), measured by
  ``int1_step``.
- Attempt 2, ota1 at 120 uA with a 180/3 input pair, which raises gm by
  about 40 % and trims the input capacitance to 2.4 pF: 202 ns. The error
  fell to 3 mV within 100 ns and then decayed with a 55 ns time constant,
  while the output common mode drifted by 24 mV during the integrating
  phase. The CMFB flying capacitors were shared with the sense capacitors
  in ph2, so their charge step landed on the outputs while ota1 was
  integrating, and the slow common-mode loop pulled the differential
  output with it.
- Attempt 3, the same OTA with the sharing moved to ph1, where the first
  integrator holds: 106 ns. The row is met.

2.13 DC gain of ota1 at ss_hot
------------------------------

At ss_hot the gain of ota1 is gds-limited. ``ota1_dc`` measured 39.5 dB
(nominal, 32 codes) with the 120 uA design of 2.12 and the current sources
all on the CMFB node, against 42.8 dB at tt and 41.8 dB at ss_cold. A
scratch run of the core with an ideal CMFB gives 41.4 dB at the same
corner and input common mode, and raising alpha from 0.84 to 0.9 added
only 0.1 dB. The incremental gain between x1 = 0.2 V and 0.4 V at ss_hot
is 34.7 dB.

- Attempt 1, input pair 180/3: 39.2 dB at ss_hot in the least of 8
  mismatch samples (CI run), 7 of the 32 runs under 40 dB.
- Attempt 2, the fixed half of the current sources at L = 16 um (2.15):
  39.67 dB at ss_hot without mismatch, 0.02 dB more than before.
- Attempt 3, input pair 240/4 with the cmi replica at the same density:
  40.09 dB at ss_hot in the least of 8 mismatch samples, and 130 ns of
  settling there. In the CI run of that design, however, ``ota1_dc`` at
  ss_cold sample 1 read a 16.5 mV gap and no gain at code 0 and then found
  no sign change at code 1, so the run gave no figure, and the pair went
  back to 180/3. The fault was in the bench (2.25), not in the pair.

The row was met after the load redesign of 2.19.

2.14 CMFB slowed by the current-source gates
--------------------------------------------

With all of the load current sources on the CMFB node, that node carried
4.8 pF of gate at ss_cold against 1 pF of sense and 1 pF of flying
capacitance, so each cycle removed only a sixth of the common-mode error.
``ota1_dc`` at ss_cold read 34.4 dB at the first code and 42.1 dB only
after eight codes of refresh, and the modulator at ss_cold started in
30 us against 8 us. Three quarters of each current source now sit on the
load reference and one quarter on the CMFB node, which cuts the gate on
that node by four without changing the output conductance. The DC benches
also run 40 cycles before the first code instead of 12.

2.15 Output common mode off cmo at ss_cold
------------------------------------------

With three quarters of the ota1 current sources on the load reference,
``ota1_loop`` at ss_cold held the output common mode of ota1 74 mV under
cmo, and that of ota2, split the same way, 125 mV under. The switched
CMFB keeps the output common mode above cmo by exactly the distance of the
CMFB node from the load reference, so a current error between the tail
and the reference feed shows up as a common-mode error, larger as the
share on the CMFB node shrinks. At ss_cold the tail runs at 0.3 V and its
reference at its own Vsg, and at L = 2 um the tail delivered several
percent less than its ratio. The fixes are a half share on the CMFB node in
ota1, the whole current source on it again in ota2, whose gates are small,
L = 4 um through both tail mirrors, and the fixed half of the ota1 current
sources and its reference at L = 16 um. ota1 then sat 9 mV under cmo at
ss_cold. The longer fixed half changed the gain at ss_hot by only 0.02 dB
(39.67 dB), so the gain there is set by the input pair. In the modulator at ss_cold with a 0.45 V input, the 125 mV
offset of ota2 had left its CMFB near the end of its range, and x2 swings
pulled its common mode down by up to 45 mV, which failed the start-up row.
With the whole current source on the CMFB node the dip was still 25 mV,
and the sense and flying capacitors of ota2 were raised to 1 pF to
strengthen the common-mode loop within each cycle.

2.16 Common-mode phase margin of ota2
-------------------------------------

Raising the sense and flying capacitors of ota2 to 1 pF (2.15) raised its
common-mode loop gain, and ``ota2_loop`` then read 43.2 deg at ff_cold and
45.5 deg at tt against 45 deg. Wider CMFB switches made it worse (41 deg),
so the second pole is not the switch resistance. The capacitors are back at
0.5 pF, which gives 54.6 deg at ff_cold, 54.8 deg at tt, 63.7 deg at
ss_cold and 68.0 deg at ss_hot. The common-mode dip of ota2 with the x2
swing at ss_cold stays open under the start-up row.

2.17 Start-up at ss_cold
------------------------

At ss_cold both output common modes approach their final values by only 5
to 10 % a cycle, much slower than the ratio of the CMFB capacitors
suggests, and the start-up figure at ss_cold read 11 to 16 us against
8 us in the full run with the 1 pF capacitors of 2.15, and 8.6 to 9.1 us
with the design of 2.16 (``modulator`` at ss_cold, three inputs). At tt,
ss_hot and ff_cold it was 5.1 to 6.6 us. The cause, body effect on the
CMFB switches, and its fix are in 2.20.

2.18 Trim code of the modulator bench
-------------------------------------

Every modulator run at trim code 10000 read a weighted mean near -0.0077
(about -7 mV) at every input and corner, code 01111 read zero and code
00000 read +0.0077, while ``ota1_dc`` measured trim steps of 0.3 to
0.6 mV. Runs at codes 10000 and 11111 gave identical bitstreams, and the
differential input of ota1 in the running loop sat near +8 mV for both.
The bench set each trim pin from a B-source whose expression held the bit
as a brace expression (``v(supply)*{floor(code/1) - 2*floor(code/2)}``).
The simulator expanded those braces to 12.8, 6.4, 3.2 and 1.6 V for code
10000, so bits 0 to 3 were set and the macro ran at code 11111. Code 01111
(bit 4 clear) came out right by chance. The circuit was never at fault.

The bits are now ``.param`` values and the B-sources multiply the supply by
them. The modulator at tt and vin = 0 then reads a weighted error of 0 % FS
at code 10000, and 0.048 % FS at ss_cold (``modulator``, schematic, before
the reset was added). ``make trim-loop`` runs the modulator at tt and
vin = 0 for all 32 codes beside the trip points of ``ota1_dc``. The
project's own row ``dc_error_zero`` holds the error at vin = 0 to
0.15 % FS at every corner, where 2 mV of offset would read 0.22 % FS.

The table below gives the offset of the running modulator (0.9 V times the
weighted mean, from the reset) beside the trip point of ``ota1_dc`` at
every fourth code. Both come from tt on the extracted ota1, the modulator
from ``make trim-loop`` and the trip points from an ``ota1_dc`` run of the
same circuit. The loop offset is the trip point with its sign turned, to
within one step of the weighted mean (0.45 mV), over the whole range, and
codes 14 to 17 (trip points within ±0.66 mV) read zero, which is the dead
band of the loop at vin = 0. The run at code 18 gave no figure, because a
spurious reset in that run (2.29) made the post script refuse it, and it
was not repeated after the fix.

=====  ==============  ===================
Code   DC trip (mV)    Loop offset (mV)
=====  ==============  ===================
0      -6.82           +6.93
4      -5.06           +5.22
8      -3.30           +3.06
12     -1.54           +1.71
16     +0.22           0.00
20     +1.98           -2.16
24     +3.74           -3.42
28     +5.49           -5.22
31     +6.82           -6.93
=====  ==============  ===================

2.19 Positive-feedback load that carries weight
-----------------------------------------------

In the first cut the cross-coupled pair ran at 0.1 uA beside 60 uA current
sources and raised the gain of ota1 by only 0.8 to 1.4 dB. The loads are
now built from one unit, an NMOS of 0.5/8 um near 0.2 uA at cmo. Each
diode is 2 units and each cross-coupled device 3 units, so one unit of net
negative conductance works against the rest of the node conductance (the
input pair's output conductance, the current sources and the trim). The
gain rises with that unit's share, and alpha (cross-coupled gm over the
whole node conductance) depends on the number of diode units, so the two
were chosen apart. With 2 and 3 units alpha stays near 0.83 at tt and
0.89 at ff_cold, the corner where the unit's gm is largest against the
rest. The unit length of 8 um keeps the gate load on each output under
0.1 pF, and the cmo replica in ``bias`` is now 16 of the same units, so
that the loads track it. The overdrive of the unit (about 0.16 V) stays
above the fold bound of 0.13 V at the x1 peak at ff_cold.

Two other changes came with the loads:

- The switched CMFB holds the output common mode at cmo plus the distance
  of the CMFB node from the load reference. With the fixed half of the
  current sources at 36 um that distance was -22 to -36 mV, which starved
  the units and cost gain. At 30 um it is within 16 mV of zero at every
  corner.
- The gain at ss_hot is set by the input pair's output conductance, and
  the 10 % of extra bias current that the bench's 1 MOhm source adds
  raises it further. The pair is now 240/4 with the cmi replica at the
  same density.

Attempts on ``ota1_gain`` at ss_hot, which must hold with 1 dB to spare:

- Attempt 1, 4 diode and 5 cross-coupled units with the 180/3 pair:
  42.1 dB nominal, 40.9 dB in the least of 8 mismatch samples
  (``ota1_dc``, schematic).
- Attempt 2, the same with the 240/4 pair and 2 and 3 units: 43.4 dB
  nominal, 42.1 dB in the least of 8 samples. Nominal figures at the other
  corners are 51.3 dB at tt, 48.5 dB at ss_cold and 53.8 dB at ff_cold.
  ``int1_step`` at ss_hot settles in 130 ns with the larger pair.

``make alpha`` then gave, on the schematic without mismatch, 52.98 dB
with the pair and 37.02 dB without it at tt, and 43.39 and 34.86 dB at
ss_hot, so the pair adds 16.0 dB at tt and 8.5 dB at ss_hot.

The curve of ota1 at ss_hot compresses at the x1 peak (35 dB incremental
between 0.2 and 0.4 V), because the cross-coupled device whose drain is on
the low output leaves saturation once the differential swing passes its
threshold (0.46 V at ss_hot). It stays single-valued.

2.20 Start-up at ss_cold
------------------------

At ss_cold both output common modes approached their final values by 5 to
10 % a cycle, and ota1's settled 50 mV above cmo. The CMFB switches that
pass cmo, the load reference and the CMFB node were 0.6 um LVT NMOS. Those
nodes sit at 0.75 to 0.9 V with the switch bulk at ground, so body effect
raises the threshold until the switches barely conduct at ss_cold, and the
flying capacitors never fully charged. At 3 um the modulator at ss_cold and
vin = 0 starts in 5.6 us instead of 9.6 us, and ota1's output common mode
settles within 10 mV of cmo (``modulator``, schematic, before the reset was
added).

2.21 Trim unit over temperature
-------------------------------

The trim unit is a copy of the bias current and does not track gm1 over
temperature. The plan asks for a tracking unit only if the drawn core's
trimmed offset from -40 to 125 C exceeds 1.0 mV. The ``trim`` bench on
the extracted core gave at most 0.33 mV over its 20 samples (untrimmed
sigma 0.36 mV, steps of 0.32 to 0.56 mV), so the unit stays as it is and
the item is closed.

2.22 Leakage of the reset switches at 125 C
-------------------------------------------

The reset switches of the first integrator are open in normal operation,
so whatever they leak lands on the summing nodes and the outputs of ota1.
``reset_leak`` holds copies of the open switches at the loop's levels from
the bias block. The summing nodes sit at cmi with 4 mV between them, which
loads the input short and both ties to cmi, and the outputs sit at cmo with
the 0.4 V x1 peak between them. A current that differs between the two
summing nodes shifts the input by that difference over Cs1 fs. A current
that differs between the two outputs must come from ota1, which moves its
summing nodes apart by that difference over gm1. gm1 comes from a replica
input device at 60 uA. The bench lowers gmin to 1e-16 S, because the
default 1 pS across every junction carried more current than the channels
did.

The table below lists the currents and the shift of the summing nodes that
the output difference causes. The summing-node difference is below the
resolution of the bench, 0.001 pA, which is under 0.25 nV at the input.

=====================  ============  ============  ============  ============
Corner                 Summing       Summing       Output        Summing-node
                       nodes,        nodes,        difference    shift
                       together      difference
=====================  ============  ============  ============  ============
ss, 1.62 V, 125 C      71.0 pA       < 0.001 pA    0.014 pA      0.03 nV
tt, 1.8 V, 125 C       71.0 pA       < 0.001 pA    0.069 pA      0.15 nV
ff, 1.98 V, 125 C      71.0 pA       < 0.001 pA    0.52 pA       1.2 nV
=====================  ============  ============  ============  ============

The channels are shut hard. Every NMOS gate sits at ground, at least
0.6 V below the nodes it joins, and every PMOS gate sits at VDD, so only
junction leakage is left. That current is common mode, 35 pA on each
summing node, and the charge that Cs1 brings from cmi every cycle holds
that common mode. Its difference between the nodes depends on junction
matching, which the models do not vary. A 10 % mismatch would leave
3.5 pA, or 0.9 uV at the input.
The offset from the reset switches is thus under 1 uV, against 2.5 mV for
the trimmed offset. The runs, which ``make reset-leak`` repeats, were:

.. code-block:: none

   signoff sim signoff/modulator.toml reset_leak --corner ss_hot
   signoff sim signoff/modulator.toml reset_leak --corner tt --at temp=125
   signoff sim signoff/modulator.toml reset_leak --corner ff_cold --at temp=125

2.23 Start state through the reset
----------------------------------

With the RST pin, both integrators and D are held until 10.25 us, so the
summer's start state can no longer reach the counted decisions through the
loop (2.11). ``summer_start`` was first rebuilt as one macro run twice in
one deck, with the summer's top plates set by a parameter that
``alterparam`` changed between two transients. At tt, 20 of the 128
counted decisions differed, from decision 75 on, while both sinc2 means
were 0.22212. Saving x1 and x2 in both runs showed x1 apart by 0.5 uV at
the release, and then steps of up to 0.1 mV in that difference at clock
edges after the two runs had taken different time steps. Those are the
simulator's own step errors at the default relative tolerance of 1e-3.
With 1e-4 the steps fell to about 1 uV, but the difference still grew in
x2 and the run took 2.5 times as long. The loop keeps any such difference
and turns it into other decisions later, whatever the start state.

The bench therefore runs both macros in one transient, where they share
one time grid and the same step errors. There, x1 of the two macros was
0.8 uV apart at the release. That came from the common mode of the summing
nodes, which a short alone leaves floating, and which still held 0.1 mV of
the power-up difference at the release. Both summing nodes of each
integrator are now tied to cmi during reset, which brought the difference
at the release to 0.24 uV. ``summer_start`` at tt then gave no differing
decision, with both sinc2 means at 0.22212.

2.24 First integrator step from the reset
-----------------------------------------

The settling row asks for a 0.3 V step from zero. The running loop cannot
make one, because its first step after the reset is a1 (u - sign u) 0.9 V,
never more than 0.225 V. ``int1_step`` therefore joins the loop blocks as
the macro does but takes D and DB from the bench, low and high, at
u = 1/3. The reset holds x1 at -0.32 mV, and the first integrating phase
after the release steps it to 293.96 mV. At ss_hot it settles within
0.1 % of that final value 106.8 ns after ph2 rises, against 200 ns.

The bench also prints the saturation margins of ota1 at the end of the
step, Vsd less Vsdsat, for the tail and for the worse device of the input
pair. Each Vsdsat comes from a replica device in the bench, driven to the
node voltages of its ota1 device, because device probes inside ota1 fail
on its extracted netlist. At ss_hot the tail keeps 115 mV and the pair
163 mV, the device whose drain is on x1p.

2.25 Missed stop in the DC benches
----------------------------------

The run of 2.13 was repeated at its commit with signoff's start-up file.
During the rising bisection of code 0, a time point landed 7.2 ps short of
the stop at 35.6 us and the next one 200 ns later, so ngspice had taken
the breakpoint as reached. ``stop when time = t`` asks for a time within
3 ulps of t, so the stop was never met. The transient ran on to its 50 ms
end, and every later step read the same last point. That gave the gap of
16.5 mV, a zero slope and finally no sign change. The pair only changed the
step history that led there, and any sample or corner could meet it. With
the present circuits and the 240/4 pair, ss_cold samples 1 and 2 give
43.2 and 43.1 dB. Every hold of ``ota1_dc`` now ends on ``stop when time
ge t``, which stops at the first point at or after t, and the bench quits
with a message if a hold overruns its stop by a clock period.

2.26 Folds that the hysteresis row cannot see
---------------------------------------------

``ota1_dc`` now takes each code's slopes from settled points 10 uV either
side of the trip, reached once from below and once from above, and a
crossed slope from the point above the trip reached from below against the
point below it reached from above. The gain is the lesser of the rising and
falling slopes. A slope of zero or below, most often the crossed one,
marks a fold and sets the gain to 0 dB. At the code of greatest slope the input is swept over ±0.45 V both
ways.

Two scratch copies with wider cross-coupled devices were run at tt. With
2 um against the 0.5 um diodes, the largest gap was 0.035 mV, within the
hysteresis row, while code 0 gave a crossed slope of -206 and the sweep a
difference of 29 mV. With 3 um the gap was 3 mV and the sweep difference
1.31 V. Both set the gain to 0 dB.

A first sweep that rose over the whole range and then fell gave 16 to
18 mV between the two readings of one input at ss_hot, code 0. With the
clocks held the CMFB node leaks, and the output drifted by about 26 mV per
ms there. A refresh of 2 cycles every 8 steps did not help, because the
common mode settles over many cycles. The sweep now rises over 4 steps,
retraces them downwards and returns to the top, where it reads the top
again as its rising reading. The two readings of one input are then under
20 us apart. With the unit loads of 2.19 the drift at ss_hot is about
0.1 mV per us, and segments of 12 steps still gave 11 mV. The first point
at -0.45 V is held for 20 us, since 5 us left 7.5 mV of unsettled output
at ss_cold.

2.27 Common-mode loop gain by closed-loop injection
---------------------------------------------------

The CMFB loop of each OTA closes inside the cell, from its output nodes
through the sense capacitors to the CMFB node and back through the load
current sources. Common-mode injection at the break between the OTA and its
integrator does not cut that loop. Run that way on ``ota2_loop`` at tt, it
gave a return ratio of about 0.03 at every frequency. The benches now
inject current with the loop closed, in common mode at both outputs and
then at the CMFB node, and take the return ratio from the difference
between the two transfer impedances, since the current sources are the
only non-reciprocal path between those nodes. On scratch copies with a
voltage and a current injection at the gates of the CMFB current sources,
the two methods agreed within 0.5 deg (ota1 at tt, ota2 at tt and
ff_cold).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``ota1_loop``, pm_cm_deg
     - 90.9
     - 89.6
     - 94.1
     - 93.0
   * - ``ota2_loop``, pm_cm_deg
     - 84.7
     - 84.7
     - 86.8
     - 85.3

The forward-times-sense estimate read 54.6 deg for ota2 at ff_cold, about
30 deg low. The choice of 0.5 pF for the ota2 CMFB capacitors in 2.16
rested on that estimate.

2.28 CPU time of ``ota1_dc`` at ff_cold
---------------------------------------

One ``ota1_dc`` run takes 32 s of CPU at tt and 34 s at ss_cold, but
5.4 min at ff_cold, as did the bench before these changes (4.8 min). The
clock generator alone at ff_cold takes about 270 time points and 28 Newton
iterations a point for each running clock cycle, against 16 and 12 at tt,
and the bench runs 108 cycles. The held periods cost little. Neither
another integration method nor a shunt resistance changed it. The cause
inside the clock generator is not found yet.


2.29 Spurious set of the reset synchronizer
-------------------------------------------

In the ``make trim-loop`` run at tt, code 18, the internal reset rose at
71.508 us, 7.7 ns after a rising CLK edge in the middle of the run, and
stayed high for one cycle, which reset both integrators. Saved node
voltages showed both master latches of the synchronizer flip in the same
time step while CLK was steady, which no drive in the circuit explains.
The latches held their state through minimum-size feedback inverters and
transmission-gate keepers (0.42 um). With the feedback inverters and
keepers at 1/2 um the same run shows a single release at 11.0 us and no
later edge. The post script of the modulator bench refuses any run whose
internal reset falls more than once, so a repeat of this fault fails the
run instead of passing unseen.

2.30 Crossings
--------------

``make crossings`` runs each block's shortest bench once, nominal, at two
crossings of the ranges in ``benches/crossings.toml``: ss_cold_lowrc (ss,
1.62 V, -40 C, low resistance and capacitance) and ff_hot_low (ff, 1.62 V,
125 C, high resistance and capacitance). The modulator bench stands for
the summer, comparator, clock generator and bias. The table below gives
its run on commit 4ba7543, with ota1, sc_integrator1 and ota2 extracted.

===========================  ==================  ==================
Figure                       ss_cold_lowrc       ff_hot_low
===========================  ==================  ==================
ota1 gain, least of 32       51.33 dB            42.09 dB
ota1 hysteresis              0.009 mV            0.009 mV
ota1 sweep difference        0.63 mV             2.54 mV
ota1 tail, pair margins      77, 230 mV          121, 44 mV
int1 settling                104.0 ns            158.3 ns
ota1 phase margin, dm, cm    83.4, 111.8 deg     83.4, 99.8 deg
ota2 phase margin, dm, cm    99.2, 91.4 deg      92.1, 91.8 deg
DC error, 3 inputs           0 % FS              0 to 0.048 % FS (2)
Model against transistors    0 % FS              0 to 0.048 % FS (2)
Power                        0.343 mW            0.381 mW
Start-up                     5.6 us              5.6 us
===========================  ==================  ==================

Every figure that was read met its row. The least margin is the input
pair's 44 mV at ff_hot_low in ``ota1_dc``, where cmi is highest against
the output common mode (53 mV in the first crossings run, before the
blocks were drawn). The ``modulator`` run at ff_hot_low and vin = -0.45 V
gave no figure, because its internal reset rose again at 17.51 us and the
bench refuses a run whose reset falls twice, so the target exits
non-zero.

The same deck, rerun to 17.6 us with the synchronizer's nodes saved,
shows both master latches of the reset synchronizer (f1_m1 and f2_m1)
jump from 0 to 1.5 V within one 0.9 ns time step, 8.9 ns after a rising
CLK edge, while RST, rst_t, the clocks and VDD stay where they were.
Before the jump each master node is held at ground by its conducting
keeper, with its input switch open, so no current in the circuit can move
it, and the nodes ring by ±0.1 V on alternate time points afterwards,
which is the trapezoidal rule's signature. The same deck to 17.6 us with
the step limit at 5 ns, or with Gear integration, shows no second rise.
This is the event of 2.29, a jump of the Newton solution of a bistable
latch, not a state that the circuit can reach. It fails the run, as a
repeat of 2.29 must, and no row was read from it.

2.31 Settling of the held output with the unit loads
----------------------------------------------------

With the clocks held, the differential output of ota1 settles with one time
constant that grows with the gain. It was about 0.4 us on the first cut and
is 1.8 to 2.1 us with the unit loads of 2.19 at tt, on the extracted core.
After the 2 us holds of the bench the output still lagged by up to 40 % of
each step. The readings approached from below then sat low and those from
above high, so on the extracted core at tt the crossed slope came out
negative at 6 codes, the gain was set to 0 dB as for a fold, and the sweep
read 24 mV between its two ways.

Each reading now also takes the output one, two and three half-cycles
before the end of its hold. Where the three steps between the four shrink
by one ratio under 0.9, the settled value is extrapolated from the last
three (Aitken). Near the trip the ratio is 0.76 at tt. Far from the trip
the output moves by less than the solver's tolerance of about 1 mV, and
three readings alone had taken that noise for settling and moved single
points by up to 8 mV. Holds of 1.5 us moved the gain by 0.8 dB, so the
holds stay at 2 us. The rising, falling and crossed slopes of each code now
agree within 2 % at tt.

The sweep sizes each step from the last slopes. Aimed at 7 mV of output
near the trip, one step at ss_hot on the copy without the cross-coupled
pair (``make alpha``) moved the output by 10.1 mV, and the post script
refused the run, since it requires a reading at least every 10 mV. The
aim is now 5 mV.

2.32 Convergence of the clock generator at ff_cold
--------------------------------------------------

The CPU time of 2.28 comes from the NMOS model, not from the clock
generator's logic. A scratch deck held the clock generator alone, driven as
in ``ota1_dc`` (the gated tanh clock through 50 ohm, D low and DB high
through 1 kOhm, RST low through 50 ohm). Over 6 clock cycles it took 1553
time points and 43864 Newton iterations at ff_cold, against 100 points and
1111 iterations at tt. The same deck at ff and 27 C took 137 points, and at
tt and -40 C 531 points, so the cold is what sets it. The two clock input
inverters alone show the same pattern. Each step that reaches a clock edge
fails and is cut by 8 several times, and ngspice allows 100 iterations a
try. Neither Gear integration nor a maximum step of 1 ns helped, and a pulse
clock with breakpoints halved the time at ff_cold but took four times as
long at tt.

A single ``nfet_01v8`` at L = 0.15 um with a 20 kOhm load and the bench
clock on its gate narrows it down. At ff and -40 C it took 3964 iterations
for 6 cycles at W = 0.84 um and 126 at W = 0.42 um. Every width from 0.7 to
5 um fails in the same way, 0.65 um and less converge, L = 0.18 um converges
at 0.84 um, and so do the PMOS and the same 0.84 um in two fingers. Its DC
operating point with the gate low also needs gmin stepping. The DC curves
of the device are smooth and monotonic. Neither the body resistor network,
the capacitance model, the junction model nor the width terms of the model
bin changes the iteration count, and which part of the model is the cause
was not found.

Every NMOS of the clock generator wider than 0.7 um is now drawn in
fingers under 0.7 um, with the same total width and junction areas: 2
fingers for 0.84 and 1 um, 3 for the 2 um drivers, since 4 fingers of
0.5 um give a negative Pclm at ss (``test_model_bins`` now passes the
finger count). The 0.7 um pre-drivers stay whole, since two fingers would
be under the minimum width. The clock generator alone then takes 90 points
and 1366 iterations at ff_cold and 78 points at tt. The table below gives
the phase timing of that deck with 250 fF on each phase and 100 fF on each
select, each cell as before/after the change.

============================  =======  ===========  ===========  ===========
Interval                      Bound    tt           ss_cold      ff_cold
============================  =======  ===========  ===========  ===========
Non-overlap, ph1d to ph2, ns  2 to 12  5.46/5.44    7.55/7.51    3.50/3.49
Delayed phase lag, ph1d, ns   >= 1     2.25/2.25    3.03/3.03    1.43/1.43
ph2d high, ns                 >= 220   241.5/241.6  238.0/238.0  244.5/244.5
============================  =======  ===========  ===========  ===========

The table below gives ``ota1_dc`` on the extracted core before and after,
each from ``signoff sim signoff/modulator.toml ota1_dc --samples 0`` at
the corner named, with the CPU time from ``/usr/bin/time``.

=========================  ===========  ===========  ===========  ===========
Figure                     tt before    tt after     ff before    ff after
=========================  ===========  ===========  ===========  ===========
CPU time                   73 s         85 s         719 s        76 s
gain_db                    52.489       52.831       56.41        53.429
hysteresis_mv              0.00938      0.00938      0.00938      0.00938
sweep_difference_mv        0.68         0.82         1.545        1.488
tail_margin_mv             104.3        104.3        88.6         88.6
pair_margin_mv             331.5        331.3        576.1        568.5
=========================  ===========  ===========  ===========  ===========

The tt run after shared the machine with a pytest run. An intermediate
version with 4 fingers on the 2 um drivers gave 54.305 dB at ff_cold and
52.698 dB at tt, so the least gain at ff_cold moves by about 3 dB with
small changes of the clock edges.

2.33 Held stops in the trim bench
---------------------------------

The trim bench still ended its holds on ``stop when time = t``, the stop
that 2.25 found can be missed when a time point lands a few ps short of
the breakpoint, after which every later step reads the same last point.
The step block of its offset deck is now one Tcl procedure
(``bench::step``), and every hold of the bench ends on ``stop when time ge
t``. A pytest case compares every deck that one search writes with a
recorded copy, so that the folding itself changed no line, and the change
of stop shows as the only difference in that copy.

A ``ge`` stop stays true once passed, so it fires again at the next point
after a resume unless it is deleted first. The sign runs resumed without
``delete all`` and so read the output 2 ns after the clocks were held
instead of 4 us later. On sample 2 at tt the run at code 10000 then read
-2.97 mV against an offset of +0.21 mV, and the bench stopped on the
disagreement (``signoff sim ... trim --samples 2`` on commit dcc29cf). The
sign runs now delete the stop before they resume.

2.34 Temperature check on an interleaved log
--------------------------------------------

The first ``model_sndr`` run at ss_hot stopped with "ota1_short ran at
12581 C". The command benches write ngspice's standard output and error
into one log, and a stop message ("81: condition met") had landed inside
a line "Doing analysis at TEMP = 125". The check now reads only whole
lines that end in "and TNOM", both in ``benches/model_blocks.py`` and in
``trim/trim.tcl``, and still fails when no such line is found.

2.35 SNDR stretch row
---------------------

The stretch row asks for 74 dB at -6 dBFS. ``model_sndr`` gives 73.08 dB
at tt, 73.11 dB at ss_hot, 73.49 dB at ss_cold and 73.84 dB at ff_cold
(``signoff sim`` on commit 4e517ac). The ideal loop of the plan, with
ideal blocks and no noise, gives 72.95 dB at bin 33 and 72.08 to 73.94 dB
over bins 29 to 39 (``tests/test_model.py``), so the row sits above what
the loop coefficients give by themselves and no block change can reach it.
A higher order or a multi-bit quantizer would be needed. The row gates
nothing and is printed as missed.

2.36 Time step of the modulator bench
-------------------------------------

The modulator bench held its largest time step at 5 ns, which by itself
asks for 16,600 points over the 83 us run, and took 35,200 at tt. The
step limit is now 20 ns, and every clock, phase and comparator edge still
sets its own small steps. At vin = +0.45 V the tt run gave the same
figures with both limits (0.048 % FS, 0.40042 mW, 5.10 us), and the
ff_cold run gave 0 against 0.048 % FS, one decision of the weighted
window, and 0.45202 against 0.45204 mW. The two runs together took 10.5
instead of 12.4 CPU minutes (``signoff sim ... modulator --corner
tt,ff_cold --at vin=0.45`` on commit dcc29cf and a copy with the new
limit).

2.37 Fingered clock generator taken back
----------------------------------------

With the fingers of 2.32, the clean-clone run of ``.ci/run`` on commit
e568146 took 31 minutes but failed ``ota1_gain`` and ``ota1_hysteresis`` at
ff_cold: samples 1, 2 and 8 read a negative crossed slope at one code each
(codes 0, 12 and 20, rising and falling slopes 911 and 218, 595 and 252,
531 and 332), so the gain was set to 0 dB, and sample 2 read a gap of
0.19 mV. Each of those runs still gave a single-valued sweep (0.69 to
0.76 mV), so the readings, not the circuit, are suspected: with the edges
now converging at once, the smooth bench clock may be stepped over by the
200 ns step limit while the clocks refresh the CMFB. That is not proven.
A step limit of 20 ns leaves too few points for the readings' look-back
window, and 35 ns was not finished. Until the bench resolves every clock
edge at ff_cold, the clock generator is back to its single-finger devices
of the last passing run, and ``ota1_dc`` at ff_cold costs 12 minutes again.

2.38 Clock edges in ``ota1_dc``
-------------------------------

The cause of 2.37 is the bench's clock. The smooth clock sets no
breakpoints, so nothing but the truncation error bounds the step at an
edge. A copy of the ff_cold sample 2 deck with the fingered clock
generator, run to code 12 with the clock and phases saved, crossed every
running clock edge in one step of 40 to 65 ns, with ph1, ph2 and the
non-overlap gap inside it, and its slopes went from 173 to 1082 between
neighbouring codes. With single fingers the same deck took steps under
1 ns at every edge, only because the NMOS of 2.32 failed to converge
there and cut the step. At tt the edges were crossed in one step with
either clock generator, since its devices converge at once there.

Every running clock edge in ``ota1_dc`` now gets three breakpoints, from
stops on equality at its centre and 10 ns either side, and the bench
resumes until its stop on ``ge``. A first try with marks 1 ns either side
gave 3 of 8 ff_cold samples that could not be read (a sweep step of
10.3 mV, and a code whose rising slope read negative): ngspice writes a
number into a command (``$&``) with six digits, so past 1 ms the three
marks fell on the centre. With 10 ns the three stay apart up to 10 ms.

With the edges resolved, the first code still read a gap of 64 uV at
ff_cold sample 1 and a slope of 916 against about 735 at the next code.
The first code is bisected over a 24 mV bracket, whose early steps start
near a rail, and at 55 dB and more the output had not come back from
there by the end of its hold. The first code is now searched twice, the
second time over the narrow bracket of every other code; its gap then
read 0 and its slope 732.

The clock generator is back to the fingers of 2.32. The table gives
``ota1_dc`` on the extracted core with both changes, from ``signoff sim
signoff/modulator.toml ota1_dc --samples 8`` at each corner on a copy of
the working tree, with the CPU time of the 8 runs.

========  ===============  ==============  ================  ==========
Corner    gain_db          hysteresis_mv   sweep_diff_mv     CPU, 8
========  ===============  ==============  ================  ==========
tt        51.94 to 53.30   0.0094 most     0.67 to 0.89      see below
ss_hot    41.98 to 44.23   0.0094 most     2.83 to 2.93      see below
ss_cold   47.75 to 49.84   0.0094 most     0.40 to 0.85      see below
ff_cold   54.77 to 57.49   0.0094 most     0.52 to 2.21      21.2 min
========  ===============  ==============  ================  ==========

The three corners tt, ss_hot and ss_cold together took 68.5 CPU minutes
for their 24 runs. At tt, 8 samples of the single-finger circuit took
18.7 CPU minutes with the first try's marks against 11.3 without, and
the gain moved by -1.1 to +0.3 dB per sample.

The trim bench keeps the same smooth clock without breakpoints. Over 4
samples at tt with the fingered clock generator, the trim with and without
the breakpoints chose the same codes, and every offset at 27, -40 and
125 C agreed within 0.008 mV, about two steps of its bisection, while the
breakpoints took its CPU time from 5.4 to 18.2 minutes (``signoff sim
... trim --samples 4``). The offset is read at the trip, where the output
is near zero, so it depends far less on the common mode left by the CMFB
refresh than the gain does.

2.39 Trim range over temperature
--------------------------------

``make trim-ends`` forces codes 00000 and 11111 on two mismatch samples at
tt and reads each offset at -40, 27 and 125 C with the transistor bench of
``trim/trim.tcl`` (``trim/ends.tcl``), with gm1 of an input device from a
replica at the same terminal voltages at the end of each run. The table
gives the half-range, half the difference of the two offsets, and gm1 as
the mean over the two codes, from the run on commit 4db9d3c.

========  ==================  ==================  ==================
Sample    -40 C               27 C                125 C
========  ==================  ==================  ==================
1         5.88 mV, 658 uS     6.89 mV, 561 uS     8.13 mV, 483 uS
2         5.81 mV, 668 uS     6.83 mV, 568 uS     8.06 mV, 488 uS
========  ==================  ==================  ==================

The half-range grows by 18 % from 27 to 125 C and falls by 15 % at
-40 C, and its product with gm1 stays within 1.6 % of its value at 27 C,
so the unit current hardly moves and the range follows 1/gm1. The plan's
concern of +33 % at 125 C (weak inversion) does not arise with this pair.
Because the trim is set at 27 C, what matters is the code's own error
scaled by this 18 %: 0.33 mV at most after trim over 20 samples (``trim``
in CI), under the 1.0 mV at which the plan asks for a unit that tracks
gm1 (2.21).

2.40 CPU time of the sign-off run
---------------------------------

The clean-clone runs of 2.38 took 40 and 48 minutes against the plan's
30. The rows took about 236 CPU minutes, ``summer_start`` ran alone for
the last 7.5 minutes of them, and the DAC select fault reran three
``modulator`` runs of 5.4 to 6.9 minutes. Four changes cut the CPU time,
and one the order.

A timed ``ota1_dc`` run at tt (33 s into the 100 s run for the start and
the first code, 1.65 s a code, 19.5 s for the sweep) spent about three
quarters of its time in the running clock intervals, where every edge
has its three breakpoints (2.38), and one quarter in the held ones. The
bench now runs 20 cycles before the first code instead of 40, and one
refresh cycle a code instead of two. Nominal runs of the same decks at
the four corners moved the gain by -0.06 to +0.05 dB, and took 22 to
31 % less CPU time. With 8 samples at each corner the least gains
read 51.95 dB at tt, 41.90 at ss_hot, 47.70 at ss_cold and 54.80 at
ff_cold, against 51.94, 41.98, 47.75 and 54.77 before, with the same
hysteresis (0.0094 mV at most) and sweep differences of 2.94 mV at most
(``signoff sim ... ota1_dc --samples 8`` at the four corners with the
bench of commit a99d258). The short copy of the bench in ``modulator`` and
``model_sndr`` gains the same 20 cycles.

``summer_start`` compared decisions 16 to 143, so it simulated two
macros to 83 us. The summer's reset removes the start charge in the first
ph2 of the supply ramp, and a summer without a working reset keeps it, so
a start state shows from decision 0 on. The bench now compares decisions
0 to 31 and ends at 27.1 us, with a third of the time points. The old
run's waveform gave 0 differing decisions over all 144, and the new run
0 over its 32 (``signoff sim ... summer_start --corner tt`` on commits
0a2e35d and 5c84c93).

The DAC select fault exchanges D and DB at the first integrator's
reference switches. ``int1_step`` holds D low, so the first integrating
phase after the reset steps x1 by a1 (u + 1) 0.9 V = 0.3 V, and with the
fault by a1 (u - 1) 0.9 V = -0.15 V. The bench stopped on a step outside
0.25 to 0.35 V, which voids the run and catches nothing. It now prints
``step_mv`` under the project's row ``int1_step_size`` (250 to 350 mV,
ss_hot), and the fault is aimed there: 294.0 mV without it and
-147.6 mV with it, in one run of a few minutes instead of three
``modulator`` runs (``signoff sim ... int1_step --corner ss_hot`` on the
working tree and on a patched copy).

The trim bench runs 40 cycles before each of its nine or so decks a
sample, and keeps them. With 20, the 20 samples at tt gave the same
spread (untrimmed sigma 0.401 mV, trimmed offset 0.337 mV at most, step
0.34 to 0.53 mV), but sample 2 then chose code 10001 on transistors and
10000 on the model, whose offsets were +0.229 and -0.226 mV at 27 C, so
``trim_model_agreement`` read 1, its limit, where it had read 0 on every
sample (``signoff sim ... trim --samples 20`` on a copy of commit
de27f96 with 20 cycles). A difference of one code between two equally
good codes is within the row, but a row at its limit is no margin, so
the start was left at 40.

The limits file sets the order of the runs, ``ota1_dc`` first and
``summer_start`` last, and nothing in the project's file can change it.
``make test`` now starts the modulator's sign-off first and runs pytest
and the drawn core's sign-off beside it, instead of after pytest.

The clean-clone run of ``.ci/run`` on commit 77f42cd took 1337 s, with
144 CPU minutes of rows and 157 s of faults, and both sign-offs passed
(README, section 6). Its first try, on commit 781c1b4, took 1464 s and
failed on 2.41.

2.41 Printed lines split by stop messages
-----------------------------------------

The first clean-clone run with the changes of 2.40 failed every
``modulator`` run and the ``model_sndr`` run at ss_cold with "3 curve
points, not 4". The short ``ota1_dc`` run had printed all four, but a stop
message ("289: condition met") had landed inside the line of the third
one. The command benches ran ngspice with its standard output to a file,
where it is block-buffered, while its stop messages go to the unbuffered
standard error, so a block boundary could fall inside any printed line.
2.34 mended this for the temperature line alone, and the changes of 2.40
moved the boundaries, so that one fell inside a curve line. ``benches/model_blocks.py``
and ``trim/trim.tcl`` now run ngspice under ``stdbuf -oL``, as ``signoff``
runs its own decks, so each printed line reaches the log whole. A deck of
400 stops, each followed by a printed line, reads every line whole through
both runners and loses some without ``stdbuf`` (``test_model_blocks.py``,
``test_trim.py``).

2.42 Output common mode of ota2 near full scale
-----------------------------------------------

At a DC input of -0.846 V (94 % of full scale) the bitstream holds one +1
decision in about 32, and the quantization error that the loop integrates
twice makes x2 swing with that period. At tt its cycle mean runs from
-1.18 to +0.04 V. ota2's output common mode follows the slow part of the
swing, from 689 mV with x2 near zero down to 667 mV at its largest. The
SC common-mode feedback is proportional, because its sense capacitors
only shift the outputs' mean onto the load gates, and the diode and
cross-coupled load units draw k vd^2 more current in sum at a differential
swing vd. The common mode drops until the loads carry the tail current
again. At ss_cold the cycle means of the common mode fit a line in the
cycle mean of x2^2 with r = -0.98 (-42 mV/V^2). At tt the correlation is
weaker (r = -0.11), because the swing is large enough to push one output
below the load units' threshold, and the growth stops there.

The swing, not the start, also sets the start-up figure near full scale.
The modulator bench reports the run length from t90
when the common mode never stays within its tolerance, which at ss_cold
reads 29.1 us for this input, while the loop started at 11 us and the
bitstream was already right (DC error 0.394 % FS at tt and ss_cold, model
difference 0.192 % FS). The specification's inputs (0 and ±0.5 of full
scale) are not affected, and no row moved.

The headroom at that input was read from the device margins (Vds less
Vdsat) of ota2, saved from a copy of the run's deck (the schematic ota2,
tt and ss_cold, 11 to 83 us).

=====================  ================  ================
ota2 device            tt, least         ss_cold, least
=====================  ================  ================
Load source, on outp   -202 mV (24 %)    -47 mV (8 %)
Input device, on outn  -141 mV (12 %)    -200 mV (32 %)
Diode unit, on outp    51 mV             121 mV
Tail                   111 mV            119 mV
Outputs                0.089 to 1.313 V  0.151 to 1.247 V
=====================  ================  ================

The percentages give the time each device spends out of saturation. Near
full scale ota2 leaves its linear range for part of each x2 period, on
both outputs, and ota1 stays within 0.36 to 1.07 V. The DC error at this
input stays within the 2 % FS row, because the loop's gain ahead of the
quantizer is set by ota1, and errors of the second integrator are shaped
by the first integrator's gain. The limit cycle near full scale is a property of
a single-bit loop, so the record is kept here and no row was added
(``signoff sim signoff/modulator.toml modulator --corner tt --at
vin=-0.846`` and the same at ss_cold, on commit 3c5ec2e).

2.43 Drawing the first integrator
---------------------------------

``layout/sc_integrator1.tcl`` draws the 20 pF array and the 22 switches of
``sc_integrator1``. Each half holds an edge row of dummies and two rows of
``dummy Ci Ci Cs Ci Ci dummy``, with Cs1 in the middle column of both rows,
so that a half's Cs1 and Ci1 share one centroid. The n half is the p half
mirrored about the array's centre line with every net taken to its twin.
The summing nodes run on metal4 in the channel between a half's two rows,
Cg sits at the array's edge with a dummy of its own size beyond it, and the
switches stand in one row a half. The reset shorts between the halves are
drawn as two half-size switches, one in each half, which LVS merges. The
block measures 214.1 x 216.3 um (46299 um2).

Five slips were met on the way.

- Minimum-length NMOS devices with two fingers shorted, because the
  generator places their gate contacts alternately at the top and the
  bottom, where the strip wires landed. Every switch NMOS is now drawn with
  one finger, which also keeps the extracted widths equal to the
  schematic's.
- The resonator nodes were shorted to vss where Cg's and its dummy's
  connections landed at the same x. The dummy now sits beside Cg and
  connects in the same direction.
- The joined PMOS wells left a notch, since the script's ring height was
  5 nm short of the generator's. The PMOS contact offset is 0.325 um, not
  0.32. ``layout/ota1.tcl`` keeps 0.32, where no notch appears.
- Other metal3 must keep 1.2 um from a MIM bottom plate and 1.34 um from
  the MIM layer. The plates are 1.4 um apart and the first track 2.1 um
  from a plate.
- The two resonator tracks first ran side by side and coupled 2.08 fF,
  which adds to the 12.8 fF of Cg. They now run at opposite sides of the
  array channel, and couple 0.97 fF.

The transmission gate's schematic is the second schematic file of the
``sc_integrator1`` cell in ``signoff/sc_integrator1.toml``, where LVS finds
its subcircuit for the flat extraction. Listed as a cell of its own without
a layout, as the architecture has it (Architecture of the telemetry
modulator, section 10), the transmission gate held
``int1_settling_drawn`` to the schematic ("tgate has no layout yet"),
because the second integrator and the summer in the same bench use it too.

Once the modulator's configuration runs the first integrator from its
extraction, a fault that patches only the schematic changes nothing that
is simulated, and its LVS fails in the fault's copy instead. The DAC select
and resonator unit faults therefore patch ``layout/sc_integrator1.tcl``
too and rebuild the layout, so that LVS matches and the row that each
guards catches it (the DAC select fault reads -147.6 mV on
``int1_step_size``). The block's own fault takes one sampling unit of each
half into Ci1, which LVS reports as a Cs1 of half its area.

Magic extracts coupling between the metal4 over every MIM unit and its
metal3 bottom plate, beside the MIM model's own capacitance. It adds about
373 fF to Ci1 (4.6 %), 98 fF to Cs1 (4.9 %) and 0.97 fF to Cg (7.6 %). The
top plate lies between the two, so this is likely counted twice. It moves
Cs1 and Ci1 alike and leaves a1 within 0.3 %, while g rises by about 3 %.
The extraction is taken as it stands, and the capacitor reader gives the
model the same totals that the transistors simulate.

2.44 Mirrored halves of ota1
----------------------------

ota1's first drawing placed its CMFB switches and capacitors in one order
from left to right, so the flying nodes carried 64 and 54 fF (flyap,
flyan) and 59 and 49 fF (flybp, flybn), and ph1 coupled 0.30 fF into outp
against 0.02 fF into outn. The row, channel and trunk code moved to
``layout/rows.tcl``, which ``layout/ota2.tcl`` shares, and the halves are
now mirror images about the centre line. Each script lists its twin nets.
A pair shares one metal2 track where each net stays in its own half, twin
trunks sit in mirrored columns, and every other net has a trunk on each
side. The CMFB switches and the trim steering form one mirrored row, and
the trim inverters one of their own.

Four asymmetries were found and removed on the way.

- The capacitor row was 0.75 um off centre, because its width counted the
  gap after its last capacitor.
- The MIM generator's cell is not symmetric left to right (about 1.5 um),
  which coupled flyap to flybn by 0.58 fF against none on the other side.
  The right-hand capacitors are flipped.
- Nets with a trunk on one side only ran their tracks along one half, so
  sink0 coupled 5.4 fF into outn against 0.4 fF into outp.
- The trim code tracks, paired with their complements, shielded one half,
  so ph1b coupled 0.44 fF into flyan against 0.07 fF into flyap. The code
  nets got trunks on both sides.

The mirroring costs wiring. ctrl rose from 118 to 172 fF, tail from 530 to
571 fF, and the area from 26166 to 29184 um2 (143.8 x 203.0 um). The
nominal gain moved from 53.14 to 52.88 dB at tt and stayed at 43.40 dB
at ss_hot, and the phase margins from 80.69 to 81.01 deg
(differential, ff_cold) and from 96.28 to 97.46 deg (common mode,
ss_hot). The load reference nref still couples 9.3 fF into outp against
5.4 fF into outn, because row nl1 keeps its common-centroid order, which
puts outp's units beside the reference.

2.45 Drawing ota2
-----------------

``layout/ota2.tcl`` follows ota1's recipe at ota2's sizes. The input
pair is ABBA in 6/2 units with four dummies, the load current sources
cross over two rows of 3/8 units with a dummy at the centre of the second,
and the CMFB half circuits are mirrored. With one unit each, the diode
and cross-coupled devices of one output cannot share a centroid, so the
two diodes share the row's centre and the two cross-coupled devices
likewise (``mdio1 mcross1 mcross2 mdio2``). The block measures 92.1 x
97.8 um (9008 um2). outp carries 91 fF of wiring against the 15 fF that
the schematic estimated, so the differential unity frequency fell by about
15 %, and the phase margins rose a little.

2.46 Settling of the model's first integrator
---------------------------------------------

The model's first integrator settled ideally, because no bench gave it a
time constant or a slew rate. ``int1_step`` has a short mode that the
``modulator`` and ``model_sndr`` benches run at their own corner. It
releases the reset at 7.25 us instead of 10.25 us and saves x1 alone, which
costs about 51 s of CPU at ss_hot against about 100 s. The step is then
293.72 mV against 294.04 mV, within 0.1 %, while a release at 3.25 us gave
286.75 mV, because the common modes are still settling then.
``benches/model_blocks.py`` fits tau1 from the logarithm of the tail
between 20 % and 1 % of the step, and slew1 from the steepest slope in the
step's direction, and fails on a fit that does not hold.

At the start of the transfer x1 first moves about 0.26 V away from its
final value, 4 to 8 ns after ph2 rises, because the bottom plate of Cs1
couples through the summing node and Ci1. The model does not hold this
kick, and the fit counts slope in the step's direction only, so that the
kick is not read as the slew rate. The nominal model runs gave tau1 =
13.9 ns and slew1 = 28.2 V/us at tt, and 16.7 ns and 22.8 V/us at ss_hot
(schematic first integrator). The error left after the 235 ns window is
about exp(-235/16.7), a millionth of the step, so the SNDR did not move
(73.08 and 72.61 dB).
With the three blocks extracted, the clean-clone run of commit ac2e6ad
fitted tau1 = 15.4, 18.4, 13.0 and 13.2 ns and slew1 = 25.0, 20.6, 26.5
and 30.0 V/us at tt, ss_hot, ss_cold and ff_cold, which every
``model_params.txt`` of that run holds.

2.47 DC inputs away from simple fractions
-----------------------------------------

At the specification's DC inputs (0 and ±0.5 of full scale) the loop falls
into short limit cycles, so the transistors and the model read an error of
0 or a few decisions there. ``make dc-points`` runs the ``modulator`` bench
at tt at four inputs away from simple fractions of full scale and prints
the sinc2-weighted means of the transistors and of the model. The table
below gives its run on commit 4ba7543, with ota1, sc_integrator1 and ota2
extracted. The means are in units of full scale, and the error is the
transistors' against the ideal mean.

==========  ========  ===========  ========  =================  ===========
vin (V)     Ideal     Transistors  Model     Model less trans.  Error, % FS
==========  ========  ===========  ========  =================  ===========
-0.7371     -0.8190   -0.8173      -0.8178   -0.0005            0.169
-0.2903     -0.3226   -0.3226      -0.3226   0.0000             0.004
0.4142      0.4602    0.4591       0.4596    +0.0005            0.109
0.8117      0.9019    0.8981       0.8962    -0.0019            0.381
==========  ========  ===========  ========  =================  ===========

The model follows the transistors within 0.19 % FS, and both lose most
near full scale, where the resonator's leak at DC (a2 g = 0.0008) lets the
quantization error into the mean. The same inputs on the schematic first
integrator and ota2 gave -0.8178 and 0.8976 on the transistors at -0.7371
and 0.8117 V, and the same model means.

2.48 What extraction moved
--------------------------

The table below compares each figure that the drawn first integrator and
ota2 can move, at the corner where it is worst, between the clean-clone
run of commit 77f42cd (ota1 extracted as first drawn, the other blocks
schematics with estimated wire loads) and that of commit ac2e6ad (ota1
mirrored, sc_integrator1 and ota2 extracted as well).

==================================  ======================  ======================
Figure                              Schematic blocks        Extracted blocks
==================================  ======================  ======================
int1 settling, ss_hot               139.96 ns               152.8 ns
int1 time constant, ss_hot          not measured            18.4 ns (model fit)
ota1 phase margin, dm               80.69 deg (ff_cold)     82.27 deg (tt)
ota1 phase margin, cm               96.28 deg (ss_hot)      97.70 deg (ss_hot)
ota2 phase margin, dm               89.93 deg (ff_cold)     90.31 deg (ff_cold)
ota2 phase margin, cm               87.18 deg (ss_cold)     90.36 deg (ss_cold)
DC error at vin = 0                 0.048 % FS (ff_cold)    0.048 % FS (ff_cold)
Model SNDR, ss_hot                  72.61 dB                73.32 dB
Model SNDR, least                   72.61 dB (ss_hot)       72.61 dB (ff_cold)
Power, tt                           0.401 mW                0.409 mW
Start-up                            6.10 us (ss_hot)        6.10 us (ss_hot)
==================================  ======================  ======================

The settling slowed by 13 ns. The summing nodes carry 113 fF of wiring
against the 5 fF that the schematic estimated, which lowers the feedback
factor, and Ci1's bottom plates and wiring load ota1's outputs with about
550 fF a side against 96 fF. The extracted Ci1, Cs1 and Cg also hold
Magic's metal4 coupling over the MIM units (2.43), so Cg rose by 7.6 %
and g with it. The model's SNDR moved by -0.67 to +0.75 dB at the four
corners, and its least stays at 72.61 dB. The DC error
at tt and +0.45 V went from 0.048 to 0.288 % FS, six decisions of the
sinc2 window in a limit cycle of that input, with the model's mean at the
ideal value. The power rose by 8 uW at tt, which was not traced to one
block.

The table below gives each p and n pair of nodes' extracted wiring
capacitance in the three blocks, read from the extracted netlists of
their own sign-off runs. The first integrator's figures leave out the MIM
units.

=============================  ==================  ==================  ============
Pair, block                    p (fF)              n (fF)              Difference
=============================  ==================  ==================  ============
ota_inp, ota_inn, int1         486.2               486.6               -0.09 %
outp, outn, int1               554.5               551.4               +0.57 %
sample_top, int1               160.4               160.4               0.00 %
sample_bottom, int1            194.9               194.9               0.00 %
resonator_top, int1            40.65               40.64               +0.04 %
resonator_bottom, int1         46.35               46.38               -0.07 %
outp, outn, ota1 first drawn   217.0               224.4               -3.3 %
outp, outn, ota1               214.7               212.1               +1.2 %
flyap, flyan, ota1 first       64.1                53.7                +17.7 %
flyap, flyan, ota1             56.05               56.05               0.0 %
flybp, flybn, ota1 first       58.9                48.5                +19.2 %
flybp, flybn, ota1             53.24               53.24               0.0 %
inp, inn, ota1 first           92.1                84.1                +9.1 %
inp, inn, ota1                 84.71               84.71               0.0 %
outp, outn, ota2               91.5                93.5                -2.2 %
flyap, flyan, ota2             49.6                49.6                0.0 %
flybp, flybn, ota2             46.6                46.6                0.0 %
inp, inn, ota2                 21.58               21.58               0.0 %
=============================  ==================  ==================  ============

Every clock couples equally into the two summing nodes of the first
integrator (ph2 151 aF, ph2b 517 aF, reset 94 aF and resetb 230 aF into
each), and the other clocks couple none. In ota1, ph1 now couples 0.069 fF
into each output against 0.304 and 0.019 fF in the first drawing. ota2's
outputs differ by 2.2 %, because its second load row puts outp's unit on
the left, so that their two tracks run the row's full width instead of
sharing one.

2.49 Second state scaled by one half
------------------------------------

Near full scale x2 left ota2's linear range (2.42). The second state is
now scaled by one half: Cs2 is one 0.125 pF unit and Ci2 four (a2 = 1/4,
Ci2 still 0.5 pF so that ota2 keeps its load), the summer's C2 is 16 units
(b2 = 16) and Cg is two 12.8 fF units (g = 0.0032). The products a1 b1,
a1 a2 b2 and a2 g are unchanged, and ``tests/test_model.py`` gives the
scaled and the unscaled ideal loop the same 4096 decisions at a -6 dBFS
sine and at two DC inputs.

``make x2-record`` (``x2_headroom`` at ss_cold and vin = -0.85 V) gives
the swing and the margins of ota2's devices, from replicas fed with their
terminal voltages, over decisions 16 to 143. The first column is a copy of
commit ab81d70, before the scaling, with the record's bench added, and the
second the circuits of commit f8e5e31. ota1, sc_integrator1 and ota2 are extracted in
both.

============================  ===================  ===================
Figure at ss_cold, -0.85 V    Before (a2 = 1/2)    After (a2 = 1/4)
============================  ===================  ===================
x2, least to greatest         -1.115 to 0.103 V    -0.957 to 0.087 V
x2, mean                      -0.605 V             -0.398 V
ota2 output common mode       0.677 to 0.778 V     0.683 to 0.781 V
Input device on outn, least   -217.0 mV (39.6 %)   -114.4 mV (25.5 %)
Cross device on outp, least   -373.7 mV (43.7 %)   -231.8 mV (26.7 %)
Load source on outp, least    -73.0 mV (10.5 %)    11.4 mV
Tail, least                   106.2 mV             139.9 mV
============================  ===================  ===================

The percentages give the time out of saturation. x2's swing did not
halve, because at this input x2 holds the resonator's share of the DC
error, mean(x2) = a1 (u - m) / g, and the transistor loop's error here is
0.57 % FS against 0.43 % FS before (the ideal scaled loop gives 0.42 %
FS, -0.751 to 0.056 V). Near -94 % of full scale ota2 still leaves
saturation for a quarter of the time, on the input device whose drain is
the high output and on the cross-coupled device whose gate is. The DC
mode of the architecture opens the resonator and removes this term. No
row covers this input, and the record is kept here.

2.50 Settled curve of ota2 in the model
---------------------------------------

The model's second integrator took one gain from ``ota2_loop`` at 1 kHz.
It now takes ota2's settled curve from ``ota2_dc``, which runs the clocks
for 30 cycles, holds ph1, ties the CMFB node at its settled value and
sweeps the differential input, and prints the inputs for x2 of -0.6,
-0.3, 0, 0.3 and 0.6 V. The model solves the second integrator's charge
balance on that curve as it does the first one's. At tt the gain is
40.99 dB within ±0.3 V and 31.5 dB from 0.3 to 0.6 V, and at ss_cold
40.6 and 37.6 dB. The CMFB node is held during the sweep, so the common
mode cannot follow the swing as it does in the running loop, and the
curve's outer segments are, if anything, pessimistic. A run of ``ota2_dc``
takes 34 to 46 s of CPU, against about 27 s for the ``ota2_loop`` run that
it replaces in every ``modulator`` and ``model_sndr`` run.

2.51 Supply neighbours of the first integrator's summing nodes
--------------------------------------------------------------

The drawn first integrator's trunks ran in the order vss, ota_inp,
ota_inn, vdd, so ota_inp coupled 5.7 fF to vdd and 42.8 fF to vss, and
ota_inn 21.9 and 26.7 fF. vss now takes a trunk on each side, and the
order vss, ota_inp, vdd, ota_inn, vss gives 21.88 and 43.47 fF on ota_inp
and 21.85 and 43.54 fF on ota_inn. Each node carries about 17 fF more to
the supplies than before. The drawn integrator's own settling row gave
140.39 ns at ss_hot against 140.13 ns.

2.52 Partial words of the decimator
-----------------------------------

The decimator's integrators and combs start from zero at each release,
so the first two words hold 17.5 % and 84.1 % of the kernel, and both were
flagged valid. A two-bit count of words now holds valid low until the
third word after each release. The testbench resets the filter again 17
samples into its 161st word, between clock edges, and compares every
flagged word of both runs with a full-kernel convolution of that run's
samples (306 words), and fails on any word flagged before the third.
The flow was rerun (``make decimator-flow``): setup slack 224.90 ns, hold
slack 0.242 ns, no route violation.

2.53 Couplings between the first integrator's trunks
----------------------------------------------------

A pair-by-pair reading of the drawn first integrator's extraction (every
coupling capacitance of each net against the same coupling of its twins)
showed three that the p and n halves did not share, all from the order of
the metal3 trunks on the right of the block: cmi coupled 16.36 fF to outp
and 0.30 fF to outn, because the outp trunk stood beside the cmi trunk;
and the resonator's top plates, whose trunk stood beside outn's, coupled
15.20 and 5.49 fF to outn and 9.80 and 0.11 fF to outp. A resonator top
plate joins the summing node in ph2, so these couplings add unequal
feedback capacitance to the two halves, and a p and n difference in the
feedback network turns the outputs' common mode, which falls with the
square of x1, into a differential error of even order. Every output trunk
now runs between a vss and a vdd trunk, and none stands beside cmi or the
resonator's trunks. The largest difference of a signal coupling between
the halves is now 0.33 fF (ota_inn to sample_top_n against ota_inp to
sample_top_p), and the block is 48211 um2. The select lines still couple
unequally to each other (seln to selpb 26.5 fF, selnb to selp 6.6 fF),
which moves only the edges of the break-before-make select.

2.54 Drawing the summer
-----------------------

``layout/summer.tcl`` draws each side's 25 active 25 fF units as a 5 x 5
array with Cu at the centre, C1's eight units in the ring around it and
C2's sixteen in the outer ring, so that the three share one centroid, with
dummy columns at both ends and a dummy row on the outer edge. The halves
are mirror images, and the transmission gates lie in one row a half. The
input's bottom-plate track runs beside the Cu row with vss between it and
the top-plate track, and the top-plate trunk stands between the vss and
vdd trunks. Three faults came up while it was drawn. The deck's step
levels were ``.param`` values, which the control block cannot read, so it
now reads each step from the source nodes against vcm or cmo. LVS refused
the schematic while it still held its estimated wire loads. The summer's
ph1 and ph1b ports reach no device, so extraction stopped with a port
without a label; each now has a short labelled metal3 pin.

``summer_weights`` steps each input alone (u by ±0.8 V, x1 by ±0.1 V, x2
by ±0.05 V, each about 32 mV on a top plate), with the comparator as the
load, and reads the weights of x1 and x2 against u's. Extraction raises
the x2 weight by about 0.17 %, because Magic's metal4 coupling over a C2
unit is 2.153 fF against 2.104 fF over Cu. The bench's own floor for the
p and n difference is about 0.03 %.

2.55 Drawing the second integrator
----------------------------------

``layout/sc_integrator2.tcl`` places each side's Cs2 and four Ci2 units on
one centroid with dummies on the array's edges, the halves mirrored, and
the summing-node trunks between vdd and vss. Cs2's two plate tracks first
ran side by side in the array channel, which put 9.9 fF across Cs2 against
7.7 fF a Ci2 unit and a2 1.7 % high (0.2542). With the outn track between
them the couplings are 6.2 and 6.6 fF a unit and a2 is 0.2493 extracted.
The first trunk order put outp beside cmi (5.4 fF against 0.3 fF for
outn), and the summing nodes' tracks had unequal lengths (4.57 against
4.31 fF to sample_top); a third vss trunk and both summing nodes' tracks
out to the same trunk brought every pair within 0.1 to 0.4 fF. The step
deck first ran at reltol 1e-5 with a 1 ns step over 12 us (about 3.5 CPU
minutes); a 0.5 ns grid from 11.2 us with 10 ns steps during the reset
takes 66 to 77 s and moves the settling by 0.5 ns. ota2's finite gain
(41.3 dB at tt) takes 1.5 to 2.5 % off a2, which ``int2_step_size``
(65 to 85 mV) reads.

2.56 Comparator output in the precharge
---------------------------------------

In the clean-clone run of ea79bea D changed 11.6 to 14.3 ns after CLK rose
in 11 of 79 edges at ss_hot and vin = -0.45 V, and this tree's runs with
the schematic comparator showed the same (5 at tt and vin = 0 with every
block a schematic, 2 with five blocks extracted, 6 at ss_hot and -0.45 V).
The suspected race, the rising latch node pulling its twin down through
the cross-coupled NMOS as the precharge begins, was mended first: the set
inputs of the hold latch are now NANDs of the isolation buffers and the
strobe pin, and the latch precharges on a buffered copy of the strobe, so
that the hold latch stops listening one buffer ahead of the precharge. The
mended schematic still gave 7 such edges at ss_hot. On the waveforms the
whole regenerated latch flipped within one time step of 1.1 to 1.4 ns
across the rise of ph1 while the strobe and its buffered copy were both
still high, which no device path can do. ngspice's default charge
tolerance (chgtol, 10 fC) is larger than the charge on the latch's nodes
of a few femtofarads, so it never shortens a step there. Copies of the
modulator deck with ``.options chgtol=1e-16`` gave no edge outside the
window with the mended schematic and with the drawn comparator, and the
drawn one gave the same 144 decisions as at the default tolerance, at 1.9
times the CPU time. The drawn comparator's node capacitances (10 to 20 fF)
gave no such edge at the default tolerance at ss_hot (0 of 72). The
comparator's own deck runs at chgtol 1e-16, because at the default 0.25 ns
steps through a 1 mV decision at ss_hot turned every 1 mV decision the
wrong way. The gating is kept, since it closes the hold latch before the
precharge starts.

The drawn comparator first took 5.36 ns to decide at ss_cold, against
1.15 ns on the schematic, because the drawn wiring is 10 to 20 fF a node
against 1 to 2 fF estimated: the strobe buffer took 1.1 ns and the
0.42 um isolation PMOS 1.4 ns. Larger strobe buffer, isolation inverters
and hold latch bring it to 3.58 ns. The 2/0.15 um LVT pair gave about
15 mV rms of offset over samples, and 4/0.3 um gives about 7 mV rms. A
fine ramp that ended exactly on the coarse step's end left one sample's
trip undecided, so it now reaches a tenth of a step past each end. Port
leads on metal3 shorted reset to strobe_b through a shared trunk column,
which LVS caught; they now run on metal4. The input pair's ABBA sits in one
row, so inp and inn carry 5.80 and 4.50 fF and the latch nodes couple
0.93 and 1.54 fF to the buffered strobe, which leaves 1 to 3 mV of
systematic offset (-1.30 mV at tt). The loop carries a comparator offset
after both integrators: x2 moves by about 1.6 times it and the DC input
by g times that over a1, 0.023 % FS for 10 mV. The trim reads ota1's DC
bench alone, so the comparator's offset is not trimmed.

The first whole run with the drawn comparator (clean clone of 5d857b1) gave
one D edge outside the window, at tt and vin = 0: 2.3 ns after the rising
CLK edge at which the internal reset falls. The strobe is still high then,
so the hold latch took the decision made during the reset as soon as its
reset fell. A gate now keeps the hold latch's reset until the strobe falls
(hold_reset = reset or (hold_reset and strobe)), so D first changes after
the next falling CLK edge, as in the model. With it the modulator gave no
edge outside the window at tt and ss_hot with vin = 0, and the comparator's
own rows gave 1.65 to 3.75 ns (ss_cold worst), no change in the precharge,
and 10.6 mV of offset at most over 8 samples. The block grew to 3049 um2.

2.57 Transistors against the model with a sine
----------------------------------------------

``make sine`` runs the modulator at tt with a -6 dBFS sine through 1 kOhm
a side, for 2240 decisions from the reset, and the model from the same
reset with the block parameters of the same run. Both bitstreams go
through the product's sinc3 decimator in Icarus, the two words that do not
cover a full kernel are dropped, and ``measure/tone.py`` fits DC, the tone
and its harmonics 2 to 5 to the 32 words that follow. The residual is the
power left after the fit, against the tone's. With 32 words a single
harmonic's figure below about -85 dBc is within the scatter of the
quantization noise. The table below gives every run at bin 7 of 2048
decisions (6.84 kHz), and the last line bin 5 (4.88 kHz).

==============================  ===========  ==========  ==========  ============  ==========
Run (blocks extracted)          Amplitude    HD2         HD3         Residual      Model
                                (FS)         (dBc)       (dBc)       (dB)          residual
==============================  ===========  ==========  ==========  ============  ==========
ab81d70, x2 unscaled (3)        0.39308      -76.82      -77.48      -69.45        -75.41
f8e5e31, x2 scaled (3)          0.39303      -74.81      -90.60      -70.41        -74.65
e506581, trunks mended (5)      0.39309      -78.79      -84.06      -71.42        -75.34
e506581, every block schematic  0.39321      -93.34      -90.18      -76.64        -74.13
e506581 (5), bin 5              0.44238      -93.96      -78.87      -70.66        -78.58
==============================  ===========  ==========  ==========  ============  ==========

The model's amplitudes are 0.39325 to 0.39326 of full scale at bin 7 and
0.44264 at bin 5. The first line repeats the review's run of ea79bea
(-76.9 dBc and -68.4 dB on the transistors). Scaling x2 and taking ota2's
curve into the model narrowed the gap of the residuals from 6.0 to 4.2 dB.
The pair reading of 2.53 found the term of even order: the first
integrator's trunks coupled the outputs unequally into cmi and the
resonator's top plates, and with them mended HD2 fell to -78.8 dBc at bin
7 and -94.0 dBc at bin 5. The rest of the gap, 3.9 dB at bin 7 and 7.9 dB
at bin 5, is not harmonic, comes with the extracted blocks (the
schematics alone leave 2.5 dB less residual than the model), and is not
found. Copies of the run at reltol 1e-4 and at chgtol 1e-16 are recorded
below, to separate the simulator's error from the circuit's. The model's
SNDR row therefore holds for a model that may lack a term of the
extracted transistors, and the gap is listed in ``signoff/pending``.

2.58 Limit cycle at vin = 0
---------------------------

The modulator at tt and vin = 0 with ota1, the first integrator and ota2
extracted and the scaled summer and second integrator as schematics read
0.096 % FS (two units of the sinc2 weights) against the model's 0: the
period-four pattern broke after 24 cycles, as x2 drifted by about 1 mV
every four cycles, and the decisions wandered from then on. The same
input gave 0 % FS with every block a schematic, with the old circuits and
the mended trunks, and with the summer and second integrator drawn too
(with either trunk order of the first integrator). At vin = 0 the loop
sits in the resonator's dead band (about ±0.3 mV at the input) only while
the trimmed offset (-0.216 mV at tt) and the extracted blocks' own offsets
stay inside it, and outside it the weighted mean of 128 decisions reads
the pattern's quantization error, up to a few tenths of a percent of full
scale. The row ``dc_error_zero`` (at most 0.15 % FS) reads that pattern,
so its margin is that of the dead band.
