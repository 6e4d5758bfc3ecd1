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
included by the testbenches. Three blocks are drawn, each by one Magic
script in `layout/`, and simulated from their extracted netlists
(capacitance only) in every bench that holds them: ota1 with its CMFB and
trim array (`layout/ota1.tcl`), the first integrator's 20 pF capacitor
array and its switches (`layout/sc_integrator1.tcl`) and ota2
(`layout/ota2.tcl`). The two OTAs share the row, channel and trunk code of
`layout/rows.tcl`, and every script takes its rectangles and vias from
`layout/geometry.tcl`. The p and n halves of every drawn block are mirror
images. The second integrator, the summer, the comparator, the clock
generator and the bias are schematics with estimated wire loads. The
pictures below are made by `make layout-png` (`layout/layout_png.py`).

| Block | Drawn size | Area |
|---|---|---|
| ota1 | 143.8 x 203.0 um | 29184 um2 |
| sc_integrator1 | 214.1 x 216.3 um | 46299 um2 |
| ota2 | 92.1 x 97.8 um | 9008 um2 |

![ota1 layout](doc/ota1_layout.png)
![sc_integrator1 layout](doc/sc_integrator1_layout.png)
![ota2 layout](doc/ota2_layout.png)

Each OTA load is a diode and a cross-coupled device built from one
0.5/8 um unit (2 and 3 units in ota1, 1 and 1 in ota2), beside current
sources driven by the CMFB. In ota1 one unit of net negative conductance
cancels about a third of the rest of the output conductance, so the pair
raises the gain by 15.9 dB at tt and 8.6 dB at ss_hot (`make alpha` on commit 77f42cd, schematic, without mismatch: 53.06 against 37.20 dB, and 43.36 against 34.80 dB).

## 2. Results

The table below lists every row of the specification and of the project
with its worst figure over the corners and samples that the row names.
Every figure comes from one run of `.ci/run` on a clean clone of commit
77f42cd, beside a read-only copy of the shared folder, with an empty HOME
and CI=true, on 8 cores (2026-12-23, 1337 s). In that run every bench that
holds ota1 simulated its extracted layout (capacitance only), and the other
blocks ran as schematics with estimated wire loads. The SNDR rows come
from the real-number model with the block parameters measured in the same
run at each corner. The margin is the distance of the worst figure from
the limit. `signoff/pending` lists what is not built or not met, and CI
prints it.

| Row | Limit | Worst figure | Margin | Bench, where the worst fell | Source |
|---|---|---|---|---|---|
| ota1 DC gain, least of 32 codes, drawn core (`ota1.toml`) | at least 40 dB | 43.39 dB | 3.39 dB | `ota1_dc`, ss_hot (tt 53.14, ss_cold 49.24, ff_cold 56.53) | extracted |
| ota1 DC gain, least of 32 codes | at least 40 dB | 41.90 dB | 1.90 dB | `ota1_dc`, ss_hot sample 3 (least tt 51.95, ss_cold 47.70, ff_cold 54.80; 8 samples each) | extracted |
| ota1 hysteresis, largest of 32 codes | at most 0.1 mV | 0.0094 mV | 0.091 mV | `ota1_dc`, one bisection step, 4 corners x 8 samples | extracted |
| ota1 single-valued sweep (own row) | at most 10 mV | 2.94 mV | 7.06 mV | `ota1_dc`, ss_hot sample 3 | extracted |
| First integrator within 0.1 % of its final value | at most 200 ns | 139.96 ns | 60.0 ns | `int1_step`, ss_hot (tail and pair margins 117.5 and 109.9 mV) | extracted |
| First integrator step from the reset (own row) | 250 to 350 mV | 294.05 mV | 44.0 mV | `int1_step`, ss_hot | extracted |
| ota1 phase margin, differential | at least 55 deg | 80.69 deg | 25.7 deg | `ota1_loop`, ff_cold (4 corners) | extracted |
| ota1 phase margin, common mode | at least 45 deg | 96.28 deg | 51.3 deg | `ota1_loop`, ss_hot (4 corners) | extracted |
| ota2 phase margin, differential | at least 55 deg | 89.93 deg | 34.9 deg | `ota2_loop`, ff_cold (4 corners) | schematic |
| ota2 phase margin, common mode | at least 45 deg | 87.18 deg | 42.2 deg | `ota2_loop`, ss_cold (4 corners) | schematic |
| Offset after the 27 C trim, -40 to 125 C | at most 2.5 mV | 0.328 mV | 2.17 mV | `trim`, tt sample 1 (20 samples) | extracted |
| Offset after trim, stretch | at most 1.0 mV | 0.328 mV | 0.67 mV | `trim`, tt sample 1 (20 samples) | extracted |
| Untrimmed offset over half-range, sigma | at most 0.25 | 0.058 | 0.192 | `trim`, tt, 20 samples | extracted |
| Untrimmed offset, sigma (reported) | none | 0.400 mV | | `trim`, tt, 20 samples | extracted |
| Trim step at 27 C (reported) | none | 0.34 to 0.54 mV | | `trim`, tt, 20 samples | extracted |
| Trim code on the model against transistors (own row) | at most 1 code | 0 | 1 code | `trim`, tt, 20 samples | model, extracted |
| DC error, typical | at most 2 % FS | 0.048 % FS | 1.95 % FS | `modulator`, tt vin +0.45 V (one decision of the 128) | extracted |
| DC error, every corner | at most 2 % FS | 0.048 % FS | 1.95 % FS | `modulator`, 4 corners x 3 inputs | extracted |
| DC error at vin = 0 (own row) | at most 0.15 % FS | 0.048 % FS | 0.10 % FS | `modulator`, ff_cold (0 at the other corners) | extracted |
| Analog power | at most 0.75 mW | 0.401 mW | 0.349 mW | `modulator`, tt vin 0 V | extracted |
| Start-up | at most 8 us | 6.10 us | 1.90 us | `modulator`, ss_hot (tt and ff_cold 5.10, ss_cold 5.60) | extracted |
| Summer start state (own row) | 0 differing decisions | 0 | | `summer_start`, tt, decisions 0 to 31 | extracted |
| SNDR at -6 dBFS, 1 kHz | at least 70 dB | 72.61 dB | 2.61 dB | `model_sndr`, ss_hot (tt 73.08, ss_cold 73.81, ff_cold 73.28) | model |
| SNDR, stretch | at least 74 dB | 72.61 dB | missed by 1.39 dB | `model_sndr`, ss_hot; best 73.81 at ss_cold (design notes, 2.35) | model |
| Model against transistors, weighted mean | at most 1 % FS | 0.048 % FS | 0.95 % FS | `modulator`, tt vin +0.45 V (4 corners x 3 inputs) | model, extracted |
| Decimator, failed comparisons | 0 | 0 | | `decimator_sim` | logic |
| Decimator, words compared | at least 256 | 300 | 44 | `decimator_sim` | logic |
| Decimator, unknown output bits after reset | 0 | 0 | | `decimator_sim` | logic |
| Decimator setup slack, slow Liberty (ss, 1.60 V, 100 C), 5 % derate | at least 0 | 227.19 ns | 227.19 ns | `decimator_flow` | routed |
| Decimator hold slack, fast Liberty (ff, 1.95 V, -40 C), 5 % derate | at least 0 | 0.248 ns | 0.248 ns | `decimator_flow` | routed |
| Decimator detailed-route violations | 0 | 0 | | `decimator_flow` | routed |
| Drawn core area (reported) | none | 26166 um2 | | `ota1.toml`, bounding box, about 131 x 200 um | layout |

Three rows hold with small margins. The least ota1 gain keeps 1.90 dB
at ss_hot, already on the extracted core with mismatch. The SNDR keeps
2.61 dB at ss_hot on the model, whose noise is an estimate from .noise
(datasheet, section 10); the ideal loop alone gives 72.95 dB at bin 33, so
the blocks cost 0.3 dB at ss_hot. The decimator's hold slack is 0.248 ns at
the fast corner with the derate applied. Every other row keeps more than
a quarter of its limit.

Three planted faults were caught in the same run: D and DB exchanged at
the DAC select (`dac_select_swapped`, a first step of -147.6 mV on
`int1_step_size`), one resonator capacitor unit drawn at the wrong size
(`resonator_cap_unit`, SNDR 32.7 to 33.7 dB), and a one-bit short in the
decimator's integrator (`integrator_one_bit_short`, 146 failed
comparisons). The drawn core's layout fault (input pair gates exchanged)
was caught by LVS in `ota1.toml`.

`ota1_dc` also prints the tail and input-pair margins (Vds less Vdsat) at
the x1 peak of ±0.4 V, from replica devices in the bench. Their least
values over 8 samples in that run were 94.9 and 309.7 mV at tt, 103.4 and
40.4 mV at ss_hot, 154.1 and 114.7 mV at ss_cold, and 79.5 and 552.4 mV at
ff_cold. The common-mode margins come from current injected with the loop
closed, in common mode at the outputs and at the CMFB node (design notes,
2.27).

## 3. Sign-off

The project needs the `signoff` tool, which is installed on the project's
machines and is not part of this repository. `make test` starts `signoff
run signoff/modulator.toml` (every modulator, model and decimator row),
which holds the longest runs, and beside it `signoff run
signoff/ota1.toml` (the drawn core: DRC, LVS, extraction and `ota1_dc` on
the extracted netlist at four corners) and pytest. It prints both sign-off
outputs after pytest's, and `signoff/pending` last. The last line of each
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason. In the run of section 2 both gave
`SIGNOFF PASS`, with 296 pytest tests passed: `signoff/ota1.toml` (lock,
extraction, LVS, DRC, the drawn gain and area, the layout fault) and
`signoff/modulator.toml` (lock, 26 of 26 specification items, 3 of 3
faults). The SNDR stretch row of 74 dB is printed as missed and gates
nothing.

`signoff run --release`, which passes only with nothing open, was tried
on a clean clone of earlier circuits and benches, after the datasheet was
finished and its row left `signoff/pending` empty: `signoff/ota1.toml`
gave `SIGNOFF PASS` on commit 5d6bc36 (2.2 minutes) and
`signoff/modulator.toml` gave `SIGNOFF PASS` on commit 2f9f087 (25 of 25
specification items, 3 of 3 faults, 45 minutes). The report of that run
says `"release": true`. It was not run again on commit 77f42cd. Since the
locked limits of the drawn first integrator and the drawn ota2 were added,
`signoff/pending` lists those two blocks and the model's settling as parts
not built yet, so no release is cut until they are.

The locked limits are in `signoff/modulator.limits.toml`,
`signoff/ota1.limits.toml`, `signoff/sc_integrator1.limits.toml` and
`signoff/ota2.limits.toml`, equal copies of the lock that `signoff run`
compares by itself. The last two have no configuration yet.

## 4. Use

The commands below run on a fresh machine with the SKY130 PDK, ngspice,
Magic, Netgen, KLayout and `signoff`.

| Command | What it does | In CI |
|---|---|---|
| `make test` | pytest, the sign-off of every configuration in `signoff/`, the pending list | yes |
| `make layout` | `build/layout/CELL.gds` of ota1, sc_integrator1 and ota2 from `layout/CELL.tcl` | yes |
| `make run` | the modulator at tt for the three DC inputs | no |
| `make alpha` | `ota1_dc` at tt and ss_hot with and without the cross-coupled pair | no |
| `make trim-loop` | the modulator at tt and vin = 0 for all 32 trim codes, beside `ota1_dc`'s trip points | no |
| `make trim-ends` | codes 00000 and 11111 at -40, 27 and 125 C on two samples, with gm1 of the input pair | no |
| `make crossings` | each block's shortest bench at the crossings in `benches/crossings.toml` | no |
| `make reset-leak` | leakage of the open reset switches at 125 C | no |
| `make dc-points` | the modulator and the model at tt at four DC inputs away from simple fractions of full scale (`make dc-table` prints the table again) | no |
| `make layout-png` | `doc/CELL_layout.png` of the three drawn blocks | no |
| `make sweep` | model SNDR against amplitude (-80 to 0 dBFS) and DC transfer error (-0.9 to +0.9 V) at tt and ss_hot, from `model_sndr`'s block runs | no |
| `make plots` | the datasheet's curves (`doc/plots.py`), after `make sweep` and an `ota1_dc` run at tt | no |
| `make decimator-flow` | the decimator through the OpenROAD flow, as `decimator_flow` runs it | no |

The results of the records outside CI are in `doc/design_notes.rst`
(sections 2.18 to 2.39).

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
falls, so D changes 1.3 to 3.0 ns after the falling edge of CLK and is
stable at the next rising edge, where a decimator captures it. These
delays come from the clock generator and comparator run alone at tt, ss
(1.62 V, -40 C) and ff (1.98 V, -40 C), before the RST pin was added.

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
at tt, ss_hot and ss_cold and 0.048 % FS (one decision of the 128) at
ff_cold, in the run of section 2, inside the loop's dead band of about
±0.7 mV at vin = 0. `make trim-loop` shows the trim moving the running
loop by the same step as `ota1_dc` (design notes, 2.18).

## 6. CI time

The run of section 2 took 1337 s (22 minutes) on 8 cores: 11 s for the
virtual environment and the layout, then 1169 s for the modulator's
specification rows and 157 s for its three planted faults. pytest (125 s)
and the drawn core's sign-off (about 3 minutes) ran beside the rows. The
table below gives the time of each run, from the file times of its run
folder. Every core was busy, so each time is close to its CPU time, and
the `ota1_dc` runs at tt, which shared the cores with pytest and the drawn
core's sign-off, took longer than those at the other corners.

| Bench | Time of one run | Runs in CI |
|---|---|---|
| `ota1_dc` | 2.3 to 2.6 min (tt), 1.3 to 1.4 (ss_hot, ss_cold, ff_cold) | 4 corners x 8 samples, and 4 corners in `ota1.toml` (2.4 to 2.7 min) |
| DRC, LVS and extraction of ota1 | 14 s | 1, and 1 more for the layout fault |
| `int1_step` | 2.2 min (ss_hot) | 1, and 1 more for the DAC select fault |
| `ota1_loop` | 0.6 to 0.7 min | 4 |
| `ota2_loop` | 0.4 min | 4 |
| `trim` | 1.0 to 1.1 min (tt, one sample) | 20 samples |
| `modulator` | 3.7 to 4.4 min, 5.6 to 5.8 at ff_cold (transistor loop, `ota1_dc` short, `ota2_loop`, model) | 4 corners x 3 inputs |
| `model_sndr` | 1.2 to 1.4 min | 4 corners, and 4 more for the resonator fault |
| `summer_start` | 3.4 min (tt, two macros) | 1 |
| `decimator_flow` | 3.2 min | 1 |
| `decimator_sim` | under 10 s | 1, and 1 more for the logic fault |

The rows took 144 CPU minutes in that run, against about 236 in the runs
on commits 77bfa21 and b2326bf, which took 48 and 40 minutes. `ota1_dc`
runs 20 start cycles and one refresh cycle a code, `summer_start` compares
decisions 0 to 31 and stops at 27 us, the DAC select fault reruns
`int1_step` instead of three `modulator` runs, and the modulator's
sign-off no longer waits for pytest (design notes, 2.40). The limits file
still sets the order of the runs, so the twelve `modulator` runs start
after the 32 `ota1_dc` runs and the 20 `trim` runs, from 9.4 minutes on,
and the last of them ended 51 s after every other run.

A second clean-clone run, on commit 0b0ef5e (the same circuits and
benches, with the documents of this section), took 1419 s (24 minutes):
1236 s for the specification rows and 171 s for the faults, with the same
verdicts and every figure of the modulator's rows identical.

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
