==========================================================================
arete-sense: second-order delta-sigma modulator for power telemetry
==========================================================================

1. Description
==============

arete-sense is a hard macro on SKY130 that digitizes on-die supply and
thermal-diode voltages for power-management telemetry. It is a
second-order, single-bit, feed-forward switched-capacitor delta-sigma
modulator clocked at 2 MHz, with an oversampling ratio of 64 over a
15.625 kHz band and a full scale of ±0.9 V differential. It runs from
1.62 to 1.98 V and from -40 to 125 C.

The two integrator amplifiers are single-stage, fully differential class-A
OTAs with PMOS input pairs. Each NMOS load is a diode-connected device in
parallel with one side of a cross-coupled pair, so the pair's negative
conductance cancels part of the output conductance and raises the DC gain
without cascodes. A switched-capacitor common-mode feedback drives the
load current sources. A 5-bit current trim on the first OTA's loads,
set from pins, cancels its offset, and an RST pin starts the loop from a
known state. The bitstream leaves on one pin and is decimated outside the
macro by the sinc3 filter delivered with it.

.. code-block:: text

     INP,INN --1k--+--> [sc_integrator1 + ota1] --x1--> [sc_integrator2 + ota2] --x2--+
                   |          ^  DAC (VREFP/VREFN)  ^ resonator   |                  |
                   |          |                     +-------------+                  |
                   +--------------------------------------> [summer] <--------------+
                              |                               |
                              +------------ D <-- [comparator]<+
     CLK, RST --> [clockgen] --> ph1, ph1d, ph2, ph2d, strobe, DAC select, integrator reset
     IBIAS --> [bias] --> OTA currents, cmi, cmo

The loop uses two delaying integrators with a1 = 1/4, a2 = 1/4, summer
weights 1 : 8 : 16 and a resonator coefficient g = 0.0032, which places
the noise-transfer zeros at 9.0 kHz. The second state is scaled by one half
against a2 = 1/2, b2 = 8 and g = 0.0016, which gives the same decisions
with half the swing on ota2. The signal transfer is one, so a DC input
vin gives a bitstream mean of vin / 0.9 V.

2. Pins
=======

Every pin below is driven in the testbenches through the source given.

=========  =========  ===========================================  ========================
Pin        Direction  Level                                        Bench source
=========  =========  ===========================================  ========================
VDD, VSS   supply     1.62 to 1.98 V                               1 us ramp, 10 ohm
INP, INN   analog in  VCM ± 0.45 V                                 1 kOhm each
VREFP      reference  1.35 V                                       50 ohm
VREFN      reference  0.45 V                                       50 ohm
VCM        reference  0.9 V                                        50 ohm
IBIAS      current    10 uA drawn out of the pin                   current sink with 1 MOhm
CLK        input      2 MHz, 50 % duty                             1 ns edges, 50 ohm
TRIM[4:0]  input      static code, 10000 at mid-scale              1 kOhm each
RST        input      high resets the integrators and holds D low  1 ns edges, 50 ohm
D          output     bitstream, 1 for a positive decision         20 fF load
=========  =========  ===========================================  ========================

The first integrator samples while CLK is high (ph1), the comparator
decides as ph1 falls, and D changes within 10 ns after the falling edge
of CLK at every corner. D is stable at the next rising edge of CLK, where
the decimator captures it. RST asserts the integrator reset at once, without a clock, so
the reset holds through the supply ramp. Its release passes a two-flop
synchronizer clocked on the rising edge of CLK, so the internal reset falls
just after the second rising edge that follows the fall of RST, and
decision 0 is captured at the third. The decimator takes the same RST and
the same synchronizer, so its input sample 0 is decision 0.

3. Operating conditions
=======================

The macro is specified over the conditions below. Each row of section 4
holds at the four corners listed here unless its row names fewer.

============  =======  ======  =====  =================
Corner        Process  VDD     Temp   Resistors, MIM
============  =======  ======  =====  =================
tt            tt       1.80 V  27 C   typical
ss_hot        ss       1.62 V  125 C  high
ss_cold       ss       1.62 V  -40 C  high
ff_cold       ff       1.98 V  -40 C  low
============  =======  ======  =====  =================

The reference inputs set the full scale: VREFP less VREFN is 0.9 V, and
the differential input range is ±0.9 V. The input common mode is VCM.

4. Performance
==============

The table of this section comes from the clean-clone run of commit
ac2e6ad, before x2 was scaled and before the summer, the second integrator
and the comparator were drawn. The README's results table gives every row
from the clean-clone run of commit f2a013f, with all six blocks extracted;
the two runs differ by at most 0.45 dB in the SNDR and 0.2 % FS in the DC
error.

The table below gives every row of the specification and of the project
with its worst figure over the corners and samples that the row names.
Every figure comes from one run of ``.ci/run`` on a clean clone of commit
ac2e6ad (2026-12-23, 8 cores, 1819 s), in which ``signoff run`` gave
SIGNOFF PASS on ``signoff/modulator.toml``, ``signoff/ota1.toml``,
``signoff/sc_integrator1.toml`` and ``signoff/ota2.toml``. The bench column
names the bench of that run and where the worst figure fell. The source
names the model and the blocks that the run simulated from their extracted
layout (capacitance only), where int1 is the first integrator. The other
blocks of each bench are schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 10 22 12

   * - Parameter
     - Limit
     - Worst figure
     - Margin
     - Bench, corners and samples
     - Source
   * - ota1 DC gain, least of 32 codes
     - 40 dB least
     - 42.16 dB
     - 2.16 dB
     - ``ota1_dc``, ss_hot sample 2; 4 corners x 8 samples
     - extracted ota1
   * - ota1 DC gain, drawn core alone
     - 40 dB least
     - 43.40 dB
     - 3.40 dB
     - ``ota1_dc`` in ``ota1.toml``, ss_hot; 4 corners
     - extracted ota1
   * - ota1 hysteresis, largest of 32 codes
     - 0.1 mV most
     - 0.0094 mV
     - 0.091 mV
     - ``ota1_dc``, one bisection step; 4 corners x 8 samples
     - extracted ota1
   * - ota1 rising and falling sweeps, difference
     - 10 mV most
     - 2.91 mV
     - 7.09 mV
     - ``ota1_dc``, ss_hot sample 1; 4 corners x 8 samples
     - extracted ota1
   * - First integrator settling to 0.1 %, 0.3 V step
     - 200 ns most
     - 152.8 ns
     - 47.2 ns
     - ``int1_step``, ss_hot
     - extracted ota1, int1, ota2
   * - Drawn first integrator settling alone
     - 200 ns most
     - 140.13 ns
     - 59.9 ns
     - ``int1_step`` in ``sc_integrator1.toml``, ss_hot
     - extracted int1
   * - First integrator step from the reset, D held low
     - 250 to 350 mV
     - 294.13 mV
     - 44.1 mV
     - ``int1_step``, ss_hot
     - extracted ota1, int1, ota2
   * - ota1 phase margin, differential
     - 55 deg least
     - 82.27 deg
     - 27.3 deg
     - ``ota1_loop``, tt; 4 corners
     - extracted ota1, int1
   * - ota1 phase margin, common mode
     - 45 deg least
     - 97.70 deg
     - 52.7 deg
     - ``ota1_loop``, ss_hot; 4 corners
     - extracted ota1, int1
   * - ota2 phase margin, differential
     - 55 deg least
     - 90.30 deg
     - 35.3 deg
     - ``ota2_loop``, ff_cold; 4 corners, here and in ``ota2.toml``
     - extracted ota2, int1
   * - ota2 phase margin, common mode
     - 45 deg least
     - 90.36 deg
     - 45.4 deg
     - ``ota2_loop``, ss_cold; 4 corners
     - extracted ota2, int1
   * - Offset after the 27 C trim, -40 to 125 C
     - 2.5 mV most (1.0 mV stretch)
     - 0.337 mV
     - 2.16 mV (0.66 mV)
     - ``trim``, tt sample 18; tt x 20 samples
     - extracted ota1, int1
   * - Untrimmed offset over trim half-range, sigma
     - 0.25 most
     - 0.057
     - 0.193
     - ``trim``; tt x 20 samples
     - extracted ota1, int1
   * - Untrimmed offset, sigma
     - reported
     - 0.387 mV
     -
     - ``trim``; tt x 20 samples
     - extracted ota1, int1
   * - Trim step at 27 C
     - reported
     - 0.38 to 0.53 mV
     -
     - ``trim``; tt x 20 samples
     - extracted ota1, int1
   * - Trim code on the model against transistors
     - 1 code most
     - 1 code
     - 0 codes
     - ``trim``, tt sample 18, two codes equal within 6 uV; tt x 20 samples
     - model, extracted ota1, int1
   * - DC error, sinc2 mean over 128 decisions after 16
     - 2 % FS most
     - 0.288 % FS
     - 1.71 % FS
     - ``modulator``, tt +0.45 V; 4 corners x 3 inputs
     - extracted ota1, int1, ota2
   * - DC error at vin = 0
     - 0.15 % FS most
     - 0.048 % FS
     - 0.10 % FS
     - ``modulator``, ff_cold; 4 corners
     - extracted ota1, int1, ota2
   * - Analog power, 1.8 V, 27 C
     - 0.75 mW most
     - 0.409 mW
     - 0.341 mW
     - ``modulator``, tt 0 V; tt x 3 inputs
     - extracted ota1, int1, ota2
   * - Start-up of both output common modes
     - 8 us most
     - 6.10 us
     - 1.90 us
     - ``modulator``, ss_hot; 4 corners x 3 inputs
     - extracted ota1, int1, ota2
   * - Summer start state, differing decisions 0 to 31
     - 0
     - 0
     -
     - ``summer_start``, tt
     - extracted ota1, int1, ota2
   * - SNDR at -6 dBFS, 1 kHz
     - 70 dB least (74 dB stretch)
     - 72.61 dB
     - 2.61 dB (stretch missed by 1.39 dB)
     - ``model_sndr``, ff_cold; 4 corners
     - model, extracted ota1, int1, ota2
   * - Model against transistors, weighted mean
     - 1 % FS most
     - 0.288 % FS
     - 0.71 % FS
     - ``modulator``, tt +0.45 V; 4 corners x 3 inputs
     - model, extracted ota1, int1, ota2
   * - Drawn areas
     - reported
     - 29184, 46299 and 9008 um2
     -
     - bounding boxes of ota1, sc_integrator1 and ota2 in their configurations
     - layout

5. Offset trim
==============

The trim steers five binary-weighted currents, built from equal 1 um
units, each to one output node of ota1 or the other, so the total load
current does not depend on the code. Code c corrects (2c - 31) units. The
offset before trim is the mean of the offsets at codes 01111 and 10000.
The ``trim`` figures below come from the run of section 4, on the
extracted ota1 and first integrator.

======================================  =================================  ======================
Parameter                               Value                              Run
======================================  =================================  ======================
Trim step at 27 C                       0.38 to 0.53 mV, input-referred    ``trim``, 20 samples
Range at tt, codes 00000 to 11111       -6.82 to +6.82 mV trip point       design notes 2.18
Untrimmed offset, sigma                 0.39 mV                            ``trim``, 20 samples
Trimmed offset, -40 to 125 C            0.34 mV largest                    ``trim``, 20 samples
======================================  =================================  ======================

The production procedure is ``trim/trim.tcl``. It shorts the input and
searches the code MSB first at 27 C, then chooses between the last code
and the next by the smaller offset. On transistors the sign of each trial
comes from ota1's output with the input shorted, and the offsets from
settled input bisection. On the model the sign comes from the bitstream
mean over 8192 decisions. The resonator leaves a dead band of a few tenths
of a millivolt at DC, where the mean reads zero, so the model search adds
a pedestal of 1 mV to the shorted input and removes it from each reading.
Both searches run on every mismatch sample of the ``trim`` bench. They
find the same code on 19 of the 20 samples, and on the other two
neighbouring codes whose offsets are equal within 6 uV.

6. Integrator amplifier
=======================

ota1's loads are built from one 0.5/8 um NMOS unit: two diode units and
three cross-coupled units on each side, beside current sources driven by
the CMFB. One unit of net negative conductance cancels about a third of
the rest of the output conductance. ``make alpha`` runs ``ota1_dc`` on the
nominal schematic with and without the cross-coupled pair; the table
gives its run on commit 77f42cd.

======  ===============  =================  ==============
Corner  Gain with pair   Gain without pair  Pair adds
======  ===============  =================  ==============
tt      53.06 dB         37.20 dB           15.9 dB
ss_hot  43.36 dB         34.80 dB           8.6 dB
======  ===============  =================  ==============

The positive-feedback ratio stays below one at every corner, sample and
code: ``ota1_dc`` takes each code's slope from 10 uV steps approached from
both sides and fails on a negative slope, and sweeps ±0.45 V both ways at
the code of greatest gain, which must give one output for each input.

7. Layout
=========

Six blocks are drawn from Magic's device generators, each by one script
in ``layout/``, and every transistor bench that holds them simulates their
extraction (capacitance only). The clock generator and the bias are
schematics with estimated wire loads. The p and n halves of each block are
mirror images about its centre line, and guard rings tie the wells and
substrate inside each block.

ota1 carries its CMFB and trim array. Its input pair is common-centroid
(ABBA across two rows with dummies), and the diode and cross-coupled load
units are interleaved so that the positive-feedback ratio holds under
gradients. ota2 follows the same recipe at its own sizes. The first
integrator holds Cs1 and Ci1 as 1 pF MIM units, with each half's Cs1 and
Ci1 on one centroid, dummy units on the array's edges, Cg beside the array
with a dummy of its own, the summing nodes on metal4 over the array, and
its 22 transmission gates in one row a half. Every summing-node and output
trunk of the first integrator runs between a vss and a vdd trunk, so the
twins of each pair see the same neighbours.

The summer holds each side's Cu, C1 and C2 (1 : 8 : 16 units of 25 fF) as a
5 x 5 array on one centroid, Cu at the centre and C2 in the outer ring, with
dummy units on its edges. The second integrator holds each side's Cs2 and
four Ci2 units (0.125 pF) on one centroid with dummies, its summing nodes
between vdd and vss. The comparator is a mirror-symmetric StrongARM with
its input pair in ABBA order, its inputs on the edge that faces the summer
and its strobe, reset and outputs on the opposite edge.

The table below gives each block's bounding box. DRC and LVS are clean in
the block's own configuration in ``signoff/``.

================  =====================  ==========  ===========================
Block             Bounding box           Area        Configuration
================  =====================  ==========  ===========================
ota1              143.8 x 203.0 um       29184 um2   ``signoff/ota1.toml``
sc_integrator1    222.9 x 216.3 um       48211 um2   ``signoff/sc_integrator1.toml``
ota2              92.1 x 97.8 um         9008 um2    ``signoff/ota2.toml``
summer            62.1 x 123.8 um        7693 um2    ``signoff/summer.toml``
sc_integrator2    95.9 x 84.7 um         8122 um2    ``signoff/sc_integrator2.toml``
comparator        30.8 x 74.0 um         2279 um2    ``signoff/comparator.toml``
================  =====================  ==========  ===========================

.. image:: ota1_layout.png
   :width: 45 %

.. image:: sc_integrator1_layout.png
   :width: 45 %

.. image:: ota2_layout.png
   :width: 30 %

.. image:: summer_layout.png
   :width: 30 %

.. image:: sc_integrator2_layout.png
   :width: 30 %

.. image:: comparator_layout.png
   :width: 20 %

8. Decimator
============

``rtl/sinc3_decimator.sv`` is a sinc3 decimate-by-64 filter with 19-bit
registers: three integrators at the clock rate and three combs at the
output rate. It captures D on the rising edge of CLK and gives one word
every 64 decisions with a one-cycle valid strobe. The first two words
after each release of RST cover only part of the kernel, so valid rises
with the third word, 192 decisions after decision 0. The word is offset
binary, from 0 to 262144, and the signed value is 2 x word - 262144 in
units of 1/262144 of full scale.

The table below gives the decimator's figures, from its own testbench in
Icarus around the model's bitstream and from the OpenROAD flow on
sky130hd. The testbench resets the filter a second time in mid-run and
compares every word flagged valid in both runs.

==================================================  ===============  =========
Parameter                                           Value            Limit
==================================================  ===============  =========
Words compared with a direct convolution            306              256 least
Failed comparisons                                  0                0
Output bits unknown after reset                     0                0
Setup slack, ss 1.60 V 100 C, 5 % derate            217.90 ns        0 least
Hold slack, ff 1.95 V -40 C, 5 % derate             0.242 ns         0 least
Detailed-route violations                           0                0
==================================================  ===============  =========

The slack figures come from ``make decimator-flow`` on commit a69067b,
with D arriving 0 to 10 ns after the falling edge of CLK. The slow Liberty
corner of the standard cells reaches 100 C, not 125 C, and no cold slow
corner was timed.

9. Typical curves
=================

The curves below come from the real-number model with the block
parameters that ``model_sndr`` measured at each corner (``make sweep``),
and from ``ota1_dc`` on the extracted ota1 at tt. ``doc/plots.py`` draws
them. They come from ``make plots`` on commit f612c3f, whose circuits and
benches are those of the run of section 4, with ota1, sc_integrator1 and
ota2 extracted. The sweep's block parameters come from its own
``model_sndr`` runs. The table below gives the figures of that sweep that
the curves show.

==========================================  ==================  ==================
Figure of ``make sweep``                    tt                  ss_hot
==========================================  ==================  ==================
SNDR at -6 dBFS                             73.32 dB            73.80 dB
Peak SNDR                                   73.32 dB, -6 dBFS   73.80 dB, -6 dBFS
Least amplitude with 70 dB or more          -9 dBFS             -9 dBFS
DC error, largest within ±0.75 V            0.21 % FS           0.21 % FS
DC error, largest at ±0.8 and ±0.85 V       0.74 % FS           0.65 % FS
==========================================  ==================  ==================

.. image:: spectrum.png
   :width: 70 %

Spectrum of the model at -6 dBFS and bin 33 (1007 Hz), tt, 2^16 bits with
a 4-term Blackman-Harris window.

.. image:: sndr_amplitude.png
   :width: 70 %

SNDR against input amplitude, model at tt and ss_hot.

.. image:: dc_error.png
   :width: 70 %

DC transfer error against the input, model at tt and ss_hot, weighted mean
over 128 decisions after 16.

.. image:: ota1_curve.png
   :width: 70 %

Settled transfer curve of ota1 at tt, extracted, rising and falling
sweeps at the code of greatest gain.

10. Limitations
===============

The SNDR stretch row of 74 dB is not met: ``model_sndr`` gives 72.61 dB
at ff_cold and 73.83 dB at best, at tt, in the run of section 4. The
ideal loop of section 1 gives 72.95 dB at bin 33 by itself, so no block
improvement can reach it without a change to the loop. Every other row of
section 4 is met.

Noise in the model is an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so the model draws input-referred
noise per sample from kT/C of the netlist's capacitors, from ota1's
sampled white noise and from its in-band .noise spectrum at a held
operating point, and from a budgeted 10 uV for the second integrator,
references and comparator.
