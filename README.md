# arete-sense telemetry modulator

arete-sense is a hard macro for on-die power telemetry on SKY130: a
second-order, single-bit, feed-forward switched-capacitor delta-sigma
modulator. It digitizes a ±0.9 V differential input at 70 dB SNDR in a
15.625 kHz band from a 2 MHz clock (OSR 64), from 1.62 to 1.98 V and -40 to
125 C. The integrator amplifiers are single-stage class-A OTAs whose
cross-coupled load pair raises the DC gain without cascodes, with
switched-capacitor common-mode feedback. A 5-bit load-current trim on the
first OTA cancels its offset, and an RST pin starts the loop from a known
state.

## 1. Block diagram

```
  INP,INN --1k--+--> [sc_integrator1 + ota1] --x1--> [sc_integrator2 + ota2] --x2--+
                |          ^  DAC (VREFP/VREFN)  ^ resonator   |                  |
                |          |                     +-------------+                  |
                +--------------------------------------> [summer] <--------------+
                           |                               |
                           +------------ D <-- [comparator]<+
  CLK, RST --> [clockgen] --> ph1, ph1d, ph2, ph2d, strobe, DAC select, integrator reset
  IBIAS --> [bias] --> OTA currents, cmi, cmo
```

Each block is one hand-written SPICE subcircuit in `circuits/`. The top
level `circuits/modulator.spice` joins them with estimated wire loads and is
included by the testbenches. Six blocks are drawn, each by one Magic
script in `layout/`, and simulated from their extracted netlists
(capacitance only) in every bench that holds them: ota1 with its CMFB and
trim array (`layout/ota1.tcl`), the first integrator's 20 pF capacitor
array and its switches (`layout/sc_integrator1.tcl`), ota2
(`layout/ota2.tcl`), the summer (`layout/summer.tcl`), the second
integrator (`layout/sc_integrator2.tcl`) and the comparator
(`layout/comparator.tcl`). The two OTAs and the comparator share the row,
channel and trunk code of `layout/rows.tcl`, the three capacitor arrays
share the switch-row, array, trunk and port code of `layout/arrays.tcl`,
and every script takes its rectangles, vias, track stubs and generator
units from `layout/geometry.tcl`. The p and n halves of every drawn block
are mirror images. The clock generator and the bias are schematics with
estimated wire loads. The pictures below are made by `make layout-png`
(`layout/layout_png.py`). The table gives each drawn block's bounding box,
whose area its own configuration's sign-off reported in the run of
section 2.

| Block | Drawn size | Area |
|---|---|---|
| ota1 | 143.8 x 203.0 um | 29184 um2 |
| sc_integrator1 | 222.9 x 216.3 um | 48211 um2 |
| ota2 | 92.1 x 97.8 um | 9008 um2 |
| summer | 62.1 x 123.8 um | 7693 um2 |
| sc_integrator2 | 95.9 x 84.7 um | 8122 um2 |
| comparator | 30.8 x 74.0 um | 2279 um2 |

![ota1 layout](doc/ota1_layout.png)
![sc_integrator1 layout](doc/sc_integrator1_layout.png)
![ota2 layout](doc/ota2_layout.png)
![summer layout](doc/summer_layout.png)
![sc_integrator2 layout](doc/sc_integrator2_layout.png)
![comparator layout](doc/comparator_layout.png)

Each OTA load is a diode and a cross-coupled device built from one
0.5/8 um unit (2 and 3 units in ota1, 1 and 1 in ota2), beside current
sources driven by the CMFB. In ota1 one unit of net negative conductance
cancels about a third of the rest of the output conductance, so the pair
raises the gain by 15.9 dB at tt and 8.6 dB at ss_hot (`make alpha` on commit 77f42cd, schematic, without mismatch: 53.06 against 37.20 dB, and 43.36 against 34.80 dB).

## 2. Results

The table below lists every row of the specification and of the project
with its worst figure over the corners and samples that the row names.
Every figure but the decimator's setup slack, whose row names its run,
comes from one run of `.ci/run` on a clean clone of commit f2a013f, beside
a read-only copy of the shared folder, with an empty HOME and CI=true, on
8 cores (2026-12-23, 2302 s). In the modulator's
configuration ota1, sc_integrator1, ota2, the summer, sc_integrator2 and
the comparator ran from their extraction (capacitance only), and the
clock generator and the bias as schematics with estimated wire loads. Each
drawn block's own configuration extracts that block alone. The SNDR rows
come from the real-number model with the block parameters measured in the
same run at each corner, ota2's settled curve and the extracted capacitors
included. The margin is the distance of the worst figure from the limit.
`signoff/pending` lists what is not built or not met, and CI prints it.

| Row | Limit | Worst figure | Margin | Bench, where the worst fell |
|---|---|---|---|---|
| ota1 DC gain, least of 32 codes, drawn core (`ota1.toml`) | at least 40 dB | 43.40 dB | 3.40 dB | `ota1_dc`, ss_hot |
| ota1 DC gain, least of 32 codes | at least 40 dB | 42.16 dB | 2.16 dB | `ota1_dc`, ss_hot sample 2 (4 corners x 8 samples) |
| ota1 hysteresis, largest of 32 codes | at most 0.1 mV | 0.0094 mV | 0.091 mV | `ota1_dc`, tt sample 1 |
| ota1 single-valued sweep (own row) | at most 10 mV | 2.91 mV | 7.09 mV | `ota1_dc`, ss_hot sample 1 |
| First integrator within 0.1 % of its final value | at most 200 ns | 153.3 ns | 46.7 ns | `int1_step`, ss_hot |
| Drawn first integrator within 0.1 % (`sc_integrator1.toml`) | at most 200 ns | 140.14 ns | 59.9 ns | `int1_step`, ss_hot |
| First integrator step from the reset (own row) | 250 to 350 mV | 294.18 mV | 44.2 mV | `int1_step`, ss_hot |
| ota1 phase margin, differential | at least 55 deg | 82.29 deg | 27.3 deg | `ota1_loop`, tt |
| ota1 phase margin, common mode | at least 45 deg | 97.55 deg | 52.5 deg | `ota1_loop`, ss_hot |
| ota2 phase margin, differential | at least 55 deg | 90.38 deg | 35.4 deg | `ota2_loop`, ff_cold |
| Drawn ota2 phase margin, differential (`ota2.toml`) | at least 55 deg | 90.31 deg | 35.3 deg | `ota2_loop`, ff_cold |
| ota2 phase margin, common mode | at least 45 deg | 91.06 deg | 46.1 deg | `ota2_loop`, ss_cold |
| Offset after the 27 C trim, -40 to 125 C | at most 2.5 mV | 0.337 mV | 2.16 mV | `trim`, tt sample 18 (20 samples) |
| Offset after trim, stretch | at most 1.0 mV | 0.337 mV | 0.66 mV | `trim`, tt sample 18 |
| Untrimmed offset over half-range, sigma | at most 0.25 | 0.057 | 0.193 | `trim`, tt, 20 samples |
| Untrimmed offset, sigma (reported) | none | 0.387 mV | | `trim`, tt, 20 samples |
| Trim step at 27 C (reported) | none | 0.38 to 0.53 mV | | `trim`, tt, 20 samples |
| Trim code on the model against transistors (own row) | at most 1 code | 0 | 1 code | `trim`, 20 samples |
| DC error, typical | at most 2 % FS | 0 % FS | 2 % FS | `modulator`, tt, 3 inputs |
| DC error, every corner | at most 2 % FS | 0.096 % FS | 1.90 % FS | `modulator`, ff_cold vin +0.45 V (4 corners x 3 inputs) |
| DC error at vin = 0 (own row) | at most 0.15 % FS | 0 % FS | 0.15 % FS | `modulator`, 4 corners (a limit-cycle figure, design notes 2.58) |
| Late D edges (own row) | 0 | 0 | | `modulator`, 4 corners x 3 inputs |
| Analog power | at most 0.75 mW | 0.415 mW | 0.335 mW | `modulator`, tt vin 0 V |
| Start-up | at most 8 us | 6.10 us | 1.90 us | `modulator`, ss_hot |
| Summer start state (own row) | 0 differing decisions | 0 | | `summer_start`, tt |
| SNDR at -6 dBFS, 1 kHz | at least 70 dB | 73.04 dB | 3.04 dB | `model_sndr`, ss_hot (4 corners, up to 73.67 dB) |
| SNDR, stretch | at least 74 dB | 73.04 dB | missed by 0.96 dB | `model_sndr`, ss_hot |
| Model against transistors, weighted mean | at most 1 % FS | 0.096 % FS | 0.90 % FS | `modulator`, ff_cold vin +0.45 V |
| Decimator, failed comparisons | 0 | 0 | | `decimator_sim` |
| Decimator, words compared | at least 256 | 306 | 50 | `decimator_sim`, two runs from a reset |
| Decimator, unknown output bits after reset | 0 | 0 | | `decimator_sim` |
| Decimator setup slack, slow Liberty, 5 % derate | at least 0 | 217.90 ns | 217.90 ns | `decimator_flow`, D at 10 ns after the falling CLK edge (`make decimator-flow` on commit a69067b) |
| Decimator hold slack, fast Liberty, 5 % derate | at least 0 | 0.242 ns | 0.242 ns | `decimator_flow` |
| Decimator detailed-route violations | 0 | 0 | | `decimator_flow` |
| Summer x1 weight (`summer.toml`, own row) | 7.84 to 8.16 | 8.0029 | 0.157 | `summer_weights`, ff_cold |
| Summer x2 weight (`summer.toml`, own row) | 15.68 to 16.32 | 16.032 | 0.288 | `summer_weights`, ff_cold |
| Summer p and n difference (`summer.toml`, own row) | at most 0.2 % | 0.026 % | 0.174 % | `summer_weights`, ss_cold |
| Drawn second integrator within 0.1 % (`sc_integrator2.toml`, own row) | at most 200 ns | 145.35 ns | 54.7 ns | `int2_step`, ss_hot |
| Drawn second integrator step (`sc_integrator2.toml`, own row) | 65 to 85 mV | 72.56 mV | 7.56 mV | `int2_step`, ss_hot (4 corners) |
| Comparator decision at 1 mV (`comparator.toml`, own row) | at most 5 ns | 3.75 ns | 1.25 ns | `comparator_decide`, ss_cold |
| Comparator changes in the precharge (`comparator.toml`, own row) | 0 | 0 | | `comparator_decide`, 4 corners |
| Comparator offset (`comparator.toml`, own row) | at most 25 mV | 10.62 mV | 14.4 mV | `comparator_decide`, tt sample 1 (8 samples) |

The rows with the smallest margins are the least ota1 gain (2.16 dB at
ss_hot with mismatch), the decimator's hold slack (0.242 ns) and the DC
error at vin = 0, which reads 0 only while the loop holds its limit cycle
in the resonator's dead band (design notes, 2.58). The SNDR keeps 3.04 dB
on the model, whose noise is an estimate from .noise, and with a -6 dBFS
sine the extracted transistors leave a residual 4 to 8 dB above the
model's that is not yet traced (design notes, 2.57, and
`signoff/pending`).

Five planted faults were caught in the modulator's sign-off and the drawn
blocks' own. D and DB exchanged at the DAC select (`dac_select_swapped`)
turn the first step's sign on `int1_step_size`. The resonator's units drawn
with Cs2's unit (`resonator_cap_unit`) drop the SNDR to about 54 dB. A
one-bit short in the decimator's integrator (`integrator_one_bit_short`)
fails its comparisons. The layout faults of ota1 (input pair's gates
exchanged), sc_integrator1 (a sampling unit drawn into Ci1), the summer (a
C1 unit in C2's place), sc_integrator2 (Ci2's plates exchanged) and the
comparator (a set gate on the buffered strobe) were caught by LVS.

## 3. Sign-off

The project needs the `signoff` tool, which is installed on the project's
machines and is not part of this repository. `make test` runs `signoff
run` on every configuration in `signoff/` and pytest beside them. It
starts `signoff/modulator.toml` (every modulator, model and decimator
row) first, because it holds the longest runs, and beside it, at a lower
priority, the drawn blocks' own configurations, each with DRC, LVS,
capacitance extraction, its rows and an LVS-caught layout fault but ota2's:
`signoff/ota1.toml` (`ota1_dc` at four corners),
`signoff/sc_integrator1.toml` (`int1_step` at ss_hot), `signoff/ota2.toml`
(`ota2_loop` at four corners), `signoff/summer.toml` (`summer_weights` at
four corners), `signoff/sc_integrator2.toml` (`int2_step` at four corners)
and `signoff/comparator.toml` (`comparator_decide` at four corners and over
eight mismatch samples at tt). It prints every sign-off output after
pytest's, and `signoff/pending` last. The last line of each
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason. In the run of section 2 all seven gave
`SIGNOFF PASS`, with 403 pytest tests passed: `signoff/modulator.toml`
(lock, 27 of 27 specification items, 3 of 3 faults) and the six drawn
blocks' configurations (lock, DRC, LVS, extraction, their rows and area,
and the layout fault of each but ota2). The SNDR stretch row of 74 dB is
printed as missed and gates nothing.

The transmission gate's schematic is the second schematic file of the
sc_integrator1 cell in its configuration, so that LVS of the flat
extraction finds its subcircuit. Listed as a cell of its own without a
layout, it held the drawn settling row to the schematic, because the
other blocks of the bench use it too (design notes, 2.43).

`signoff run --release`, which passes only with nothing open, was tried
on a clean clone of earlier circuits and benches, when `signoff/pending`
was last empty: `signoff/ota1.toml` gave `SIGNOFF PASS` on commit 5d6bc36
(2.2 minutes) and `signoff/modulator.toml` gave `SIGNOFF PASS` on commit
2f9f087 (25 of 25 specification items, 3 of 3 faults, 45 minutes). The
report of that run says `"release": true`. It was not run on commit
f2a013f, and cannot pass while `signoff/pending` lists the parts not yet
built and the sine gap that is not traced.

The locked limits are in `signoff/modulator.limits.toml` and the
`signoff/BLOCK.limits.toml` of each drawn block, equal copies of the lock that `signoff run`
compares by itself.

## 4. Use

The commands below run on a fresh machine with the SKY130 PDK, ngspice,
Magic, Netgen, KLayout and `signoff`.

| Command | What it does | In CI |
|---|---|---|
| `make test` | pytest, the sign-off of every configuration in `signoff/`, the pending list | yes |
| `make layout` | `build/layout/CELL.gds` of the six drawn blocks from `layout/CELL.tcl` | yes |
| `make run` | the modulator at tt for the three DC inputs | no |
| `make alpha` | `ota1_dc` at tt and ss_hot with and without the cross-coupled pair | no |
| `make trim-loop` | the modulator at tt and vin = 0 for all 32 trim codes, beside `ota1_dc`'s trip points | no |
| `make trim-ends` | codes 00000 and 11111 at -40, 27 and 125 C on two samples, with gm1 of the input pair | no |
| `make crossings` | each block's shortest bench at the crossings in `benches/crossings.toml` | no |
| `make reset-leak` | leakage of the open reset switches at 125 C | no |
| `make dc-points` | the modulator and the model at tt at four DC inputs away from simple fractions of full scale (`make dc-table` prints the table again) | no |
| `make layout-png` | `doc/CELL_layout.png` of the six drawn blocks | no |
| `make sine` | a -6 dBFS sine (bin 7 of 2048 decisions, 6.84 kHz) on the transistors and on the model with the same run's block parameters, both through the sinc3 decimator, at tt (about an hour of one core; `SINE_BINS=7,5` adds 4.88 kHz) | no |
| `make x2-record` | x2's swing, ota2's output common mode and the margins of its devices at ss_cold and vin = -0.85 V | no |
| `make sweep` | model SNDR against amplitude (-80 to 0 dBFS) and DC transfer error (-0.9 to +0.9 V) at tt and ss_hot, from `model_sndr`'s block runs | no |
| `make plots` | the datasheet's curves (`doc/plots.py`), after `make sweep` and an `ota1_dc` run at tt | no |
| `make decimator-flow` | the decimator through the OpenROAD flow, as `decimator_flow` runs it | no |

The results of the records outside CI are in `doc/design_notes.rst`
(sections 2.18 to 2.59).

## 5. Pins

The pins below are driven in every testbench through the source impedance
given.

| Pin | Direction | Level | Bench source |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | 1 us ramp, 10 ohm |
| INP, INN | analog in | VCM ± 0.45 V | 1 kOhm each |
| VREFP, VREFN | reference | 1.35 V, 0.45 V | 50 ohm each |
| VCM | reference | 0.9 V | 50 ohm |
| IBIAS | current in | 10 uA drawn out of the pin | current sink with 1 MOhm |
| CLK | digital in | 2 MHz, 50 % duty | 1 ns edges, 50 ohm |
| TRIM[4:0] | digital in | static code | 1 kOhm |
| RST | digital in | high resets both integrators and holds D low | high to 10.25 us, 1 ns edges, 50 ohm |
| D | digital out | bitstream | 20 fF load |

ph1 (sampling) is high while CLK is high. The comparator decides as ph1
falls, so D changes after the falling edge of CLK and is stable at the next
rising edge, where a decimator captures it. The delay is that of the clock
generator from CLK to the strobe plus the comparator's decision time, which
grows as the comparator's input approaches zero. The row `d_edges_late`
holds every D edge within 10 ns after a falling CLK edge at every corner,
the release of RST included, and the decimator's flow constrains D to that
window.

RST asserts the integrator reset at once, without a clock, so the reset
holds through the supply ramp. The release passes two flops clocked on the
rising edge of CLK, so the internal reset falls just after the second rising
edge that follows the fall of RST. Decision 0 is read at the next rising
edge. The testbenches drop RST at the falling edge at 10.25 us, which puts
the release at 11.0 us and decision 0 at 11.5 us. The DC error and the
power skip 16 decisions from decision 0 and count the next 128, and
`summer_start` compares decisions 0 to 31. Start-up is measured from the
supply ramp.

At vin = 0 and trim code 10000 the modulator reads 0 % FS from the reset
at every corner in the run of section 2, inside the loop's dead band of about
±0.7 mV at vin = 0. `make trim-loop` shows the trim moving the running
loop by the same step as `ota1_dc` (design notes, 2.18).

## 6. CI time

The run of section 2 took 2302 s (38 minutes) on 8 cores: the virtual
environment and the six layouts, then 1928 s for the modulator's
specification rows and 353 s for its three planted faults. pytest (517 s)
and the six drawn blocks' sign-offs ran beside the rows at a lower
priority. The table below gives the wall time of each run, from the file
times of its run folder. Every core was busy, so the modulator's runs are
close to their CPU time, while the side configurations' runs waited for
cores and took several times their CPU time (a `comparator_decide` run
takes 65 to 74 s of CPU alone, an `int2_step` run 66 to 77 s and a
`summer_weights` run 49 to 55 s).

| Bench | Time of one run | Runs in CI |
|---|---|---|
| `modulator` | 7.8 to 14.4 min (transistor loop, then `ota1_dc` short, `ota2_dc`, `int1_step` short and the model) | 4 corners x 3 inputs |
| `ota1_dc` | 1.3 to 1.6 min | 4 corners x 8 samples, and 4 corners in `ota1.toml` |
| `trim` | 1.0 to 1.3 min (tt, one sample) | 20 samples |
| `model_sndr` | 3.1 to 3.5 min | 4 corners, and 4 more for the resonator fault |
| `summer_start` | 4.4 min (tt, two macros) | 1 |
| `int1_step` | 2.5 min (ss_hot) | 1, 1 in `sc_integrator1.toml` and 1 for the DAC select fault |
| `ota1_loop`, `ota2_loop` | 0.6 to 0.7 min, 0.4 to 0.5 min | 4 each, and 4 `ota2_loop` in `ota2.toml` |
| `decimator_flow` | 2.6 min | 1 |
| `summer_weights`, `int2_step`, `comparator_decide` | see above | 4, 4, and 4 corners plus 8 samples |

The modulator's rows took about 232 CPU minutes and the side
configurations about 30 CPU minutes of their own work, so the run's floor
(CPU over eight plus the faults' wall time) is about 39 minutes, against
the 30 minutes aimed at. The twelve `modulator` runs now carry six
extracted blocks and grew from 5.8 to 7.3 minutes to 7.8 to 14.4 minutes,
which is most of the rise.

## 7. Contents

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block, and the top level |
| `layout/` | the Magic scripts of the drawn blocks, their shared geometry and row code, and the picture generator |
| `benches/` | ngspice testbenches, the command benches, their post scripts and the records outside CI |
| `measure/` | bitstream, transfer-curve, loop-gain, noise, capacitor, spectrum and flow-report measurement |
| `model/` | real-number SystemVerilog model of the modulator, its testbench and its Python runner |
| `rtl/`, `tb/` | sinc3 decimator and its self-checking testbench |
| `flow/` | OpenROAD flow script, configuration and SDC of the decimator |
| `trim/` | production trim procedure in Tcl, on transistors and on the model |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests, test inputs and planted faults |
| `doc/` | datasheet, design review, design notes, the datasheet's curves and their generator |
