===========================================================
Design review of the modulator plan
===========================================================

1. Scope
========

The plan of the modulator was reviewed before design work began, by
reviewers who had no part in it and worked concrete cases through it by hand.
A second reading of the plan against the specification added two more
cases (R1 and R2 below). The first transistor design was then read as
netlists and waveforms and run on copies, and the changes that followed
(reset, the positive-feedback load) were reviewed again, which gave
findings 11 to 19. The plan for drawing the macro and for its modes was
reviewed next, which gave findings 20 to 32. The drawn signal path, the
DC mode and the top level were reviewed last, which gave findings 33 to
40. Every finding changed the plan or the design. No limit of the specification was eased for any of
them.

2. Findings
===========

The table below gives each finding with its failing case, its severity, the
fix and the test or run that covers it. A test is marked *in place* when it
runs in CI today and *planned* when it comes with the part that it guards.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - 1
     - A resonator coefficient of 0.0029 places the NTF zeros at 12.1 kHz,
       on a steep slope, so the cap-high corner alone drops the ideal loop
       to 69.7 dB SQNR.
     - serious
     - g = 0.0016 (zeros at 9.0 kHz), Cg = 12.8 fF per side in
       ``sc_integrator1``.
     - ``tests/test_model.py`` sweeps g by 25 % either way over bins 29 to
       39 with ideal blocks (least SQNR 72.08 dB at g = 0.0012), and
       ``model_sndr`` runs at every corner. In place.
   * - 2
     - Counting bins 0 to 3 in the noise lets a 0.26 mV trimmed offset pull
       the SNDR from 70.6 dB to 60.0 dB.
     - serious
     - Noise is summed from bin 4 to the band edge.
     - ``tests/test_spectrum.py``: a -6 dBFS coherent sine plus 0.3 mV of
       DC gives the SNDR of the sine alone. In place.
   * - 3
     - A summer without reset levels keeps its power-up charge, and leakage
       walks the comparator input toward a rail.
     - serious
     - The summer resets its top plates to VCM and each bottom plate to its
       own common mode in ph2.
     - ``summer_start``: two macros at tt whose summer top plates start at
       0 V and at 1.8 V must give the same decisions 0 to 31. In place
       and met since the RST pin (design notes, 2.11, 2.23 and 2.40).
   * - 4
     - An input common mode of 0.3 V suits neither PMOS flavour at every
       corner.
     - serious
     - LVT input pair with its bulk on the tail. ``cmi`` is VDD less 0.3 V
       less the gate-source voltage of an input-pair replica, and ``cmo`` is
       a load-diode replica, both in ``bias``.
     - ``ota1_dc`` prints the tail and pair margins at the x1 peak at each
       of its corners, and ``int1_step`` at the end of its step, both from
       replicas at the same terminal voltages. In place. The ff, 1.62 V,
       125 C crossing is run by ``make crossings`` (design notes, 2.30).
   * - 5
     - The output common mode falls with the square of the swing, so a
       start-up figure on the raw common mode never settles at ss_cold.
     - serious
     - The start-up figure uses the 4-cycle running mean of each output
       common mode.
     - ``modulator`` at every corner and input in CI, start-up from
       ``measure/bitstream.py``, and each OTA's output common mode printed
       for every cycle of the run. In place.
   * - 6
     - A half-range of exactly four sigma passes the 20-sample row only half
       the time, and a wider range drifts out of the 2.5 mV row because a
       unit copied from IBIAS drifts by +33 % at 125 C.
     - serious
     - Sigma held low by area, an 8 mV half-range, and a trim unit that
       tracks gm1.
     - ``trim`` at 20 samples is in place. The unit is still a copy of the
       bias current, because the extracted core's trimmed offset from -40
       to 125 C stays at 0.33 mV or less over 20 samples, under the 1.0 mV
       at which the plan asks for a unit that tracks gm1 (design notes,
       2.21). ``make trim-ends`` forces codes 00000 and 11111 on two
       samples and reads their offsets at -40, 27 and 125 C with gm1
       printed (2.39); it is outside CI.
   * - 7
     - ``ota1_dc`` as fine staircases needs up to 77 minutes on 8 cores.
     - serious
     - Clocks held after the CMFB settles, trip points by bisection from
       below and from above, all 32 codes.
     - The CPU time of ``ota1_dc`` is measured and kept in the README. In
       place. 2.2 to 3.7 minutes a run at every corner in the CI run of
       the README, since the clock generator's fingers and the bench's
       edge breakpoints (design notes, 2.32 and 2.38).
   * - 8
     - The noise budget left out the OTA white noise sampled over the
       closed-loop bandwidth.
     - minor
     - Cs1 = 2 pF, and the sampled term is in the budget and in the model.
     - ``tests/test_model.py`` compares the model's drawn noise at 125 C
       with kT/C plus the sampled OTA term worked by hand. In place.
   * - 9
     - The offset before trim was taken at code 10000, which already
       corrects one unit.
     - minor
     - Mean of codes 01111 and 10000.
     - ``trim``. In place.
   * - 10
     - DC inputs under about 0.3 mV give a bitstream mean of exactly zero,
       so the last decision of a model trim is arbitrary.
     - minor
     - The model search adds a known pedestal of about 1 mV and removes it.
     - ``tests/test_model.py`` with 0.1 to 0.4 mV inputs with and without
       the pedestal, and ``trim`` comparing the model's code with the
       transistor code on every sample (row ``trim_model_agreement``). In
       place.
   * - R1
     - x1 swings to 0.4 V, where the incremental gain of ota1 can be far
       below its gain at zero output, while the model uses one constant
       gain. The cubic error folds noise into the band and the SNDR row
       is read optimistic.
     - serious
     - The cross-coupled loads must stay saturated at the x1 peak, which
       asks for a threshold of at least 0.4 V in the load flavour
       (standard NMOS, 0.45 V or more at every corner). The model's first
       integrator is to use the settled input-output curve of ota1 over
       ±0.4 V at each corner.
     - ``model_sndr`` and ``modulator`` run ``ota1_dc`` in its short mode
       at their corner and hand its curve over ±0.4 V to the model. In
       place.
   * - R2
     - D was specified as valid while ph2 is high, and ph2 is no pin. If ph2
       followed CLK high, D would change a few ns after the rising CLK
       edge, on the edge that a decimator uses.
     - serious
     - ph1 is CLK high, so D changes after CLK falls and is captured on
       the next rising edge.
     - ``modulator`` samples D 1 ns before each rising CLK edge, and the
       decimator's flow constrains D to 0 to 10 ns after the falling CLK
       edge. In place.
   * - 11
     - The cross-coupled pair carried 0.1 uA beside 60 uA current sources
       and raised the gain of ota1 by only 0.8 to 1.4 dB, and
       ``ota1_gain`` missed at ss_hot (39.16 dB).
     - serious
     - Loads from one 0.5/8 unit, 2 units a diode and 3 a cross-coupled
       device, with the 240/4 input pair (design notes, 2.19).
     - ``make alpha`` (gain with and without the pair at tt and ss_hot),
       and ``ota1_gain`` at every corner and sample on the extracted core.
       In place.
   * - 12
     - Every modulator run at trim code 10000 read about -7 mV, and the
       trim appeared to move the running loop 15 times more than the DC
       bench.
     - serious
     - The bench drove the trim pins from brace expressions inside
       B-sources, which set bits 0 to 3 at code 10000. The bits are now
       parameters (design notes, 2.18).
     - ``make trim-loop`` (offset against code beside ``ota1_dc``), and the
       project's row ``dc_error_zero`` (0.15 % FS at vin = 0, every
       corner). ``make trim-loop`` is outside CI; ``dc_error_zero`` is in place.
   * - 13
     - The common-mode margins were a forward path times a sense path with
       nodes forced, which leaves out the sense capacitors' feed-through.
     - serious
     - Current injected with the loop closed, in common mode at the
       outputs and at the CMFB node, because the CMFB loop does not cross
       the differential break (design notes, 2.27).
     - ``ota1_loop`` and ``ota2_loop`` at every corner. In place.
   * - 14
     - The summer start-state test cannot pass without a reset, and the
       settling row was ambiguous for a step that does not start at zero.
     - serious
     - The RST pin, and the first +0.3 V step from the reset state.
     - ``summer_start`` at tt, ``int1_step`` at ss_hot. In place.
   * - 15
     - A synchronous RST is never sampled while the supply ramps, and a
       release on the sampling edge races.
     - serious
     - RST asserts at once and releases through a two-flop synchronizer on
       CLK, and decision 0 is the first rising edge after the release.
     - ``summer_start`` and ``modulator`` count from decision 0. In place.
   * - 16
     - A release before the common modes settle leaves two start states
       different.
     - serious
     - Every loop bench holds RST until 10 us and drops it at a falling
       CLK edge.
     - ``summer_start``, and ``startup`` at every corner. In place.
   * - 17
     - With alpha near one a hysteresis under 0.1 mV does not prove alpha
       below one, and the curve can fold at the x1 peak.
     - serious
     - Slopes from steps of about 10 uV on both sides fail on a negative
       slope, a ±0.45 V sweep both ways must be single-valued, and the
       load overdrive stays above the fold bound.
     - ``ota1_dc`` at every corner and sample, rows ``ota1_gain`` and
       ``ota1_single_valued`` (design notes, 2.26). In place.
   * - 18
     - The -0.0077 weighted mean was first taken for the estimator's
       pattern error. Bit-exact agreement of model and transistors is
       neither needed nor possible with noise in the model.
     - serious
     - Agreement on weighted means, and the trim bench mended (finding 12).
     - ``modulator`` with ``model_difference_pct`` at every corner and
       input. In place.
   * - 19
     - A separate model agreement bench would simulate the transistor loop
       a second time and take CI past 30 minutes.
     - serious
     - The modulator bench runs the transistors, the short block benches
       and the model once per corner and input.
     - The README's CI time table. In place.
   * - 20
     - With sc_integrator1 extracted, Ci1 holds Magic's coupling between
       ota_inp and outn besides its MIM units, so an exact comparison of
       the sides stops every modulator, model and trim run.
     - serious
     - The sides are compared on their MIM units, the model takes the mean
       of the extracted totals, and the difference is printed.
     - ``tests/test_capacitors.py``: coupling 0.1 fF apart between the
       sides gives the mean and the difference by hand, and MIM units that
       differ fail. The modulator rows run on the extracted integrator.
       In place.
   * - 21
     - A half-rate mode at half the bench current raises alpha from 0.89
       to about 0.98 at ff_cold and halves the tail's headroom.
     - serious
     - Not planned. A lower-power mode keeps every current density by
       switching off units, and gets its own review.
     - None until such a mode is designed.
   * - 22
     - At OSR 256 the resonator's NTF zeros at 9.0 kHz lie outside the
       3.9 kHz band (about 78.6 dB against 99.6 dB with the zeros at DC).
     - serious
     - The high-resolution mode opens the resonator switches.
     - The model's SNDR at OSR 256 in that mode's rows. Planned with the
       mode.
   * - 23
     - A 19-bit sinc3 decimating by 256 wraps, so densities of 0.25, 0.5
       and 0.75 all read zero.
     - serious
     - 25-bit registers and word and an 8-bit phase counter in that mode.
     - The decimator bench at both ratios. Planned with the mode.
   * - 24
     - About 236 CPU minutes of rows and 9 minutes of faults put the run
       near 42 minutes once more blocks are drawn.
     - serious
     - Faults aimed at the shortest bench that their slip moves, the
       longest runs started first, shorter project windows.
     - The README's CI time table on a clean clone (design notes, 2.40).
       In place.
   * - 25
     - A configuration that lists the summer or the comparator alone
       cannot run a modulator row, because the modulator bench reads
       sc_integrator1's capacitors from the run's netlist.
     - serious
     - The summer and the comparator get short benches of their own.
     - Their configurations, when they are drawn. Planned.
   * - 26
     - LVS of sc_integrator1 alone does not find the transmission gate's
       subcircuit.
     - minor
     - The transmission gate's schematic is the second schematic file of
       the sc_integrator1 cell. Listed as a cell of its own it held
       ``int1_settling_drawn`` to the schematic, because the other blocks
       of the bench use it too (design notes, 2.43).
     - LVS in ``signoff/sc_integrator1.toml``. In place.
   * - 27
     - int1_step's and reset_leak's replicas of the input pair were
       180/3 devices while ota1's pair is 240/4.
     - minor
     - Every replica names the device that it copies and copies its size.
     - ``tests/test_benches.py`` compares every bench replica with its
       device in ``circuits/``. In place.
   * - 28
     - At the specification's three DC inputs the loop falls into short
       limit cycles, so transistors and model read 0 or one decision.
     - minor
     - Four DC inputs away from simple fractions of full scale are run on
       both at tt.
     - ``make dc-points``, outside CI, recorded in the design notes
       (2.47).
   * - 29
     - Near -94 % of full scale ota2's output common mode swings by about
       30 mV with the slow part of x2, and the start-up figure reads the
       run length.
     - minor
     - Cause found: the proportional SC CMFB against the loads' square law
       at large swing. ota2 leaves saturation near full scale at tt and
       ss_cold.
     - Record outside CI (design notes, 2.42).
   * - 30
     - The model's first integrator settled ideally.
     - serious
     - A short mode of ``int1_step`` at the model's corner gives tau1 and
       slew1 to every model run.
     - ``tests/test_model.py`` moves x1 by a settling error worked out by
       hand in a slewing and a linear case, ``tests/test_model_blocks.py``
       fits known waveforms, and every ``model_params.txt`` holds the
       measured settling. In place.
   * - 31
     - ota1's extraction was not mirrored: the CMFB's flying nodes carried
       64 and 54 fF, and ph1 coupled 0.30 fF into outp against 0.02 fF.
     - minor
     - The halves of every drawn block are placed as mirror images.
     - The table of p and n node capacitances in the design notes (2.48).
       In place.
   * - 32
     - The resonator leaves the NTF at 0.0008 at DC, so near ±0.85 V the
       DC transfer error reaches about 0.45 % FS.
     - serious for the product, no row missed
     - A DC mode pin opens the resonator switches.
     - The DC mode's rows. Planned with the mode.
   * - 33
     - The decimator flagged the first two words after every release valid,
       although they hold 17.5 % and 84.1 % of the kernel (22880 and 110240
       at vin = 0, against 131072 settled).
     - serious
     - valid rises with the third word after each synchronized release.
     - ``tb/sinc3_decimator_tb.sv`` resets the filter again in mid-run and
       checks that every word flagged valid equals a full-kernel
       convolution and that no partial word is flagged;
       ``tests/test_decimator_sim.py`` flags them on copies and sees the
       failures. In place.
   * - 34
     - On the top level's flat extraction no leaf subcircuit is left for
       the capacitor reader or the block benches.
     - serious
     - The macro's row is a plain deck with a post of its own.
     - Planned with the top level.
   * - 35
     - The rows and faults of the drawn blocks put the run's floor past
       30 minutes.
     - serious
     - The modulator and model rows start first, new rows are short decks
       and layout faults are caught by LVS.
     - The CPU budget and CI time table of the README. In place.
   * - 36
     - Near full scale x2 reached 1.2 V differential, and ota2 left
       saturation for 8 to 32 % of the time.
     - serious
     - x2 is scaled by one half (a2 = 1/4, b2 = 16, g = 0.0032), and the
       model's second integrator takes ota2's settled curve from
       ``ota2_dc`` at its corner.
     - ``tests/test_model.py`` gives the scaled and the unscaled ideal loop
       the same bitstream; ``make x2-record`` before and after (design
       notes). In place.
   * - 37
     - The drawn first integrator's summing nodes coupled 5.7 and 42.8 fF
       to vdd and vss on one side and 21.9 and 26.7 fF on the other.
     - minor
     - Each summing node's trunk runs between a vss and a vdd trunk.
     - The p and n pair table of the design notes. In place.
   * - 38
     - At ss_hot the comparator's output changed as the precharge began, in
       11 of 79 edges at vin = -0.45 V.
     - serious
     - The set inputs of the hold latch are gated by the strobe, ahead of
       a buffered precharge. The edges themselves came from ngspice's
       charge tolerance on the femtofarad latch nodes, and the drawn
       comparator shows none (design notes, 2.56).
     - The row ``d_edges_late`` on every modulator run, and the
       comparator's own deck (at chgtol 1e-16) at every corner. In
       place.
   * - 39
     - With a -6 dBFS sine, the extracted transistors left a residual 7 to
       8 dB above the model's.
     - serious for the model
     - The run is repeated after the x2 scaling with ota2's curve in the
       model. The even-order term came from unequal trunk couplings of
       the first integrator, which are mended; a gap of 4 to 8 dB that is
       not harmonic remains and is not found.
     - ``make sine``, outside CI, recorded in the design notes (2.57).
       Listed in ``signoff/pending``.
   * - 40
     - The D delays stated in the datasheet and README predated the drawn
       comparator and missed its edges at ss_cold and ff_cold.
     - minor
     - Both state the 10 ns window of ``d_edges_late``, as does the
       decimator's constraint.
     - ``d_edges_late`` and ``decimator_flow``. In place.
