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
included by the testbenches. ota1, with its CMFB and trim array, is drawn
by one Magic script (`layout/ota1.tcl`) and simulated from its extracted
netlist in every bench that holds it. The picture below is made by
`make layout-png` (`layout/ota1_png.py`).

![ota1 layout](doc/ota1_layout.png)

Each OTA load is a diode and a cross-coupled device built from one
0.5/8 um unit (2 and 3 units in ota1, 1 and 1 in ota2), beside current
sources driven by the CMFB. In ota1 one unit of net negative conductance
cancels about a third of the rest of the output conductance, so the pair
raises the gain by 16.0 dB at tt and 8.5 dB at ss_hot (`make alpha`, schematic, without mismatch: 52.98 against 37.02 dB, and 43.39 against 34.86 dB).

## 2. Results

The table below lists every row of the specification and of the project
with its worst figure over the corners and samples that the row names. All
figures come from one run of `.ci/run` on a clean clone of commit b0bb3c0,
with an empty HOME, in which every bench that holds ota1 simulated its
extracted layout. The margin is the distance of the worst figure from the
limit. Rows that are not yet built are in `signoff/pending`, which CI
prints.

| Row | Limit | Worst figure | Margin | Bench, corner and samples | Source |
|---|---|---|---|---|---|
| ota1 DC gain, least of 32 codes, drawn core (`ota1.toml`) | at least 40 dB | 43.36 dB | 3.36 dB | `ota1_dc`, ss_hot (43.36 to 56.41 dB over 4 corners) | CI |
| ota1 DC gain, least of 32 codes | at least 40 dB | 41.88 dB | 1.88 dB | `ota1_dc`, ss_hot sample 3 (tt 51.60, ss_cold 47.56 least; 8 samples each) | CI |
| ota1 hysteresis, largest of 32 codes | at most 0.1 mV | 0.0094 mV | 0.091 mV | `ota1_dc`, tt, ss_hot, ss_cold, 8 samples each | CI |
| ota1 single-valued sweep (own row) | at most 10 mV | 2.96 mV | 7.0 mV | `ota1_dc`, ss_hot sample 3 | CI |
| ota1 phase margin, differential | at least 55 deg | 80.7 deg | 25.7 deg | `ota1_loop`, ff_cold (4 corners) | CI |
| ota1 phase margin, common mode | at least 45 deg | 96.3 deg | 51.3 deg | `ota1_loop`, ss_hot (4 corners) | CI |
| ota2 phase margin, differential | at least 55 deg | 89.9 deg | 34.9 deg | `ota2_loop`, ff_cold (4 corners) | CI |
| ota2 phase margin, common mode | at least 45 deg | 87.2 deg | 42.2 deg | `ota2_loop`, ss_cold (4 corners) | CI |
| First integrator within 0.1 % of its final value | at most 200 ns | 139.9 ns | 60 ns | `int1_step`, ss_hot (tail and pair margins 117 and 110 mV) | CI |
| Offset after trim, -40 to 125 C | at most 2.5 mV | 0.33 mV | 2.17 mV | `trim`, tt, 20 samples | CI |
| Offset after trim, stretch | at most 1.0 mV | 0.33 mV | 0.67 mV | `trim`, tt, 20 samples | CI |
| Untrimmed offset over half-range, sigma | at most 0.25 | 0.053 | 0.197 | `trim`, tt, 20 samples | sim |
| Untrimmed offset, sigma (reported) | none | 0.36 mV | | `trim`, tt, 20 samples | sim |
| Trim step at 27 C (reported) | none | 0.32 to 0.56 mV | | `trim`, tt, 20 samples | sim |
| DC error, typical | at most 2 % FS | 0.048 % FS | 1.95 % FS | `modulator`, tt, vin +0.45 V (0 at -0.45 and 0 V) | CI |
| DC error, every corner | at most 2 % FS | 0.048 % FS | 1.95 % FS | `modulator`, tt and ss_hot at vin +0.45 V (CI: tt, ss_hot and ss_cold -0.45 V; sim: ss_cold) | CI, sim |
| DC error at vin = 0 (own row) | at most 0.15 % FS | 0 % FS | 0.15 % FS | `modulator`, tt and ss_hot (CI), ss_cold (sim) | CI, sim |
| Analog power | at most 0.75 mW | 0.401 mW | 0.349 mW | `modulator`, tt, vin 0 V | CI |
| Start-up | at most 8 us | 6.1 us | 1.9 us | `modulator`, ss_hot, 3 inputs (5.1 us at tt, 5.6 us at ss_cold) | CI, sim |
| Summer start state (own row) | 0 differing decisions | 0 | | `summer_start`, tt | sim |
| Drawn core area (reported) | none | 26166 um2 | | `ota1.toml`, bounding box, about 131 x 200 um | CI |
| SNDR at -6 dBFS | at least 70 dB | not built | | model | |
| Model against transistors | at most 1 % FS | not built | | model | |
| Decimator rows | see the limits | not built | | decimator | |

The Source column says where each figure comes from. CI is the clean-clone
run of `.ci/run` named above. Its modulator sign-off was still running
when this table was written: 7 of the 12 `modulator` runs (tt, ss_hot and
ss_cold at -0.45 V) had finished, and the ff_cold runs, `summer_start` and
the planted circuit fault had not. sim is a `signoff sim` run of that bench
alone, at every corner the row names, on the same circuits with the
extracted ota1, made before that CI run: `trim` (its two sigma rows) on
commit 872cf01, `modulator` at tt
and ss_cold on commit 503d699, and `summer_start` on commit e77a452, before
the load redesign reached it. The circuits changed after those commits only
in the reset synchronizer's latch sizes (7e3e370) and in the clock
generator's reset ports. The modulator at ss_hot and ff_cold was not
run on its own, and CI judges every row of this table again.

Every figure except the drawn core's area comes from a simulation, and
every bench that holds ota1 simulates its extracted layout. The
common-mode margins come from current injected with the loop closed, in
common mode at the outputs and at the CMFB node (design notes, 2.27).
`ota1_dc` also prints the tail and input-pair margins (Vds less Vdsat) at
the x1 peak of ±0.4 V, from replica devices in the bench. Their least
values over 8 samples in the CI run were 94.9 and 306.8 mV at tt, 103.4
and 43.1 mV at ss_hot, and 154.1 and 114.8 mV at ss_cold.

The layout fault (input pair gates exchanged in the layout script) was
caught by LVS in the CI run. The circuit fault (D and DB exchanged at the
DAC select) was caught by `dc_error_typical` in the previous landing's CI
run, and its rerun in this one had not finished when this was written.

## 3. Sign-off

The project needs the `signoff` tool, which is installed on the project's
machines and is not part of this repository. `make test` runs `signoff run
signoff/ota1.toml` (the drawn core: DRC, LVS, extraction and `ota1_dc` on
the extracted netlist at four corners) in the background, runs pytest and
then `signoff run signoff/modulator.toml` (every modulator, model and
decimator row), prints the drawn core's output after them, and prints
`signoff/pending` last. The last line of each `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, with its reason.
VERDICTS

The locked limits are in `signoff/modulator.limits.toml` and
`signoff/ota1.limits.toml`, equal copies of the lock that `signoff run`
compares by itself.

## 4. Use

The commands below run on a fresh machine with the SKY130 PDK, ngspice,
Magic, Netgen, KLayout and `signoff`.

| Command | What it does | In CI |
|---|---|---|
| `make test` | pytest, the drawn core's sign-off, the modulator's sign-off, the pending list | yes |
| `make layout` | `build/layout/ota1.gds` from `layout/ota1.tcl` | yes |
| `make run` | the modulator at tt for the three DC inputs | no |
| `make alpha` | `ota1_dc` at tt and ss_hot with and without the cross-coupled pair | no |
| `make trim-loop` | the modulator at tt and vin = 0 for all 32 trim codes, beside `ota1_dc`'s trip points | no |
| `make crossings` | each block's shortest bench at the crossings in `benches/crossings.toml` | no |
| `make reset-leak` | leakage of the open reset switches at 125 C | no |
| `make layout-png` | `doc/ota1_layout.png` | no |
| `make sweep` | model SNDR against amplitude (-80 to 0 dBFS) and DC transfer error (-0.9 to +0.9 V) at tt and ss_hot, from `model_sndr`'s block runs | no |
| `make plots` | the datasheet's curves (`doc/plots.py`), after `make sweep` and an `ota1_dc` run at tt | no |
| `make decimator-flow` | the decimator through the OpenROAD flow, as `decimator_flow` runs it | no |

The results of the records outside CI are in `doc/design_notes.rst`
(sections 2.18 to 2.29).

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
the release at 11.0 us and decision 0 at 11.5 us. The DC error, the power
and `summer_start` skip 16 decisions from decision 0 and count the next 128.
Start-up is measured from the supply ramp.

The trimmed modulator's offset at vin = 0 reads 0 % FS from the reset at
tt and ss_cold at code 10000 (`modulator`, commit 503d699), inside the
loop's dead band of about ±0.7 mV at vin = 0. `make trim-loop` shows the
trim moving the running loop by the same step as `ota1_dc` (design notes,
2.18).

## 6. CI time

The table below gives the runs that CI makes and the time of each, taken
from the file times of each run folder in the clean-clone run above, where
every core was busy, so each run's time is close to its CPU time. The drawn core's sign-off took 14 minutes, of which 13.3 went to `ota1_dc` at ff_cold. The rows marked sim were timed with `time` around `signoff sim` of that bench alone.

| Bench | Time of one run | Runs in CI |
|---|---|---|
| `ota1_dc` | 1.6 to 2.5 min (tt, ss_hot, ss_cold), 12 to 13 min (ff_cold) | 4 corners x 8 samples, and 4 corners in `ota1.toml` |
| DRC, LVS and extraction of ota1 | 20 s | 1, and 1 more for the layout fault |
| `int1_step` | 2.8 min (ss_hot) | 1 |
| `ota1_loop` | 0.7 min (ss_hot) to 2.0 min (ff_cold) | 4 |
| `ota2_loop` | 0.4 min (ss_hot) to 1.1 min (ff_cold) | 4 |
| `trim` | 1.0 to 3.3 min (tt, one sample) | 20 samples |
| `modulator` | 3.3 to 4.0 min, sim | 4 corners x 3 inputs, and 3 more for the planted fault |
| `summer_start` | 5 to 9 min (tt, two macros), sim | 1 |

`ota1_dc` costs far more than the one minute the plan allows, and most of
CI's time goes to it at ff_cold. The clock generator alone takes about 270
time points and 28 Newton iterations for each running clock cycle at
ff_cold, against 16 and 12 at tt (design notes, 2.28), and the settled
readings that the unit loads need (2.31) take longer holds. Both are
open for the next revision of the bench.

## 7. Contents

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block, and the top level |
| `layout/` | the Magic script of the drawn ota1 and its picture generator |
| `benches/` | ngspice testbenches, the command benches, their post scripts and the records outside CI |
| `measure/` | bitstream, transfer-curve, loop-gain, noise, capacitor, spectrum and flow-report measurement |
| `model/` | real-number SystemVerilog model of the modulator, its testbench and its Python runner |
| `rtl/`, `tb/` | sinc3 decimator and its self-checking testbench |
| `flow/` | OpenROAD flow script, configuration and SDC of the decimator |
| `trim/` | production trim procedure in Tcl, on transistors and on the model |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests, test inputs and planted faults |
| `doc/` | datasheet, design review, design notes, the datasheet's curves and their generator |
