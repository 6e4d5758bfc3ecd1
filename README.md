# arete-sense telemetry modulator

arete-sense is a hard macro for on-die power telemetry on SKY130: a
second-order, single-bit, feed-forward switched-capacitor delta-sigma
modulator. It digitizes a ±0.9 V differential input at 70 dB SNDR in a
15.625 kHz band from a 2 MHz clock (OSR 64), from 1.62 to 1.98 V and -40 to
125 C. The integrator amplifiers are single-stage class-A OTAs whose
cross-coupled load pair raises the DC gain without cascodes, with
switched-capacitor common-mode feedback. A 5-bit load-current trim on the
first OTA cancels its offset.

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
included by the testbenches.

## 2. Results

The table below lists every row of the specification with its worst
figure over the corners and samples that the row names. All figures come
from one run of `.ci/run` (which calls `make test`) on a clean clone, on the
schematic netlists with estimated wire loads. The run column names the
bench and the corners or samples behind the worst figure. Rows that are not
yet met, or not yet built, are in `signoff/pending`, which CI prints.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| DC error, typical | at most 2 % FS | 0.82 % FS | `modulator`, tt, vin +0.45 V (of -0.45, 0, +0.45 V) |
| DC error, every corner | at most 2 % FS | 0.91 % FS | `modulator`, ss_hot, vin +0.45 V (4 corners x 3 inputs) |
| Analog power | at most 0.75 mW | 0.401 mW | `modulator`, tt, vin 0 V |
| Start-up | at most 8 us | 9.1 us, missed | `modulator`, ss_cold, vin 0 V (5.1 to 6.6 us at the other corners) |
| ota1 DC gain, least of 32 codes | at least 40 dB | 39.2 dB, missed | `ota1_dc`, ss_hot sample 2 (43.5 dB greatest; 7 of 32 runs under 40 dB, all at ss_hot) |
| ota1 hysteresis, largest of 32 codes | at most 0.1 mV | 0.018 mV | `ota1_dc`, ss_cold sample 2 |
| ota1 single-valued curve (own row) | at most 10 mV | 1.98 mV | `ota1_dc`, ss_hot sample 1 (4 corners x 8 samples, `signoff sim`) |
| ota1 phase margin, differential | at least 55 deg | 82.6 deg | `ota1_loop`, ff_cold |
| ota1 phase margin, common mode | at least 45 deg | 89.6 deg | `ota1_loop`, ss_hot (4 corners, `signoff sim`) |
| ota2 phase margin, differential | at least 55 deg | 90.7 deg | `ota2_loop`, ss_cold |
| ota2 phase margin, common mode | at least 45 deg | 84.7 deg | `ota2_loop`, ss_hot (4 corners, `signoff sim`) |
| First integrator settling to 0.1 % | at most 200 ns | 107 ns | `int1_step`, ss_hot |
| Offset after trim, -40 to 125 C | at most 2.5 mV | 0.34 mV | `trim`, tt sample 5 (20 samples) |
| Untrimmed offset over half-range, sigma | at most 0.25 | 0.063 | `trim`, tt, 20 samples |
| Untrimmed offset, sigma (reported) | none | 0.42 mV | `trim`, tt, 20 samples |
| Trim step at 27 C (reported) | none | 0.28 to 0.56 mV | `trim`, tt, 20 samples |
| SNDR at -6 dBFS | at least 70 dB | not built | model |
| Model against transistors | at most 1 % FS | not built | model |
| Decimator rows | see the limits | not built | decimator |

The differential margins come from voltage and current injection at a
break between each OTA and its load. The CMFB loop closes inside the OTA,
so the common-mode margins come from current injected with the loop closed,
in common mode at the outputs and at the CMFB node (design notes, 2.20).
The two common-mode rows and the single-valued row were measured with
`signoff sim` of their bench alone at every corner, not in a CI run.

The single-valued row is the largest difference between the rising and the
falling output at one input, in a sweep of ±0.45 V at the code of greatest
gain. `ota1_dc` also prints the tail and input-pair margins (Vds less
Vdsat) at the x1 peak of ±0.4 V. The table below gives the least of each
over the 8 samples of each corner.

| Corner | Tail margin | Pair margin |
|---|---|---|
| tt | 96.9 mV | 334.8 mV |
| ss_hot | 106.3 mV | 88.6 mV |
| ss_cold | 155.0 mV | 150.6 mV |
| ff_cold | 81.4 mV | 562.2 mV |

The project's own row `summer_start_state` (identical counted decisions
for summer top plates started at 0 V and at 1.8 V) read 41 differing
decisions of 128 in the same run. The planted fault (D and DB exchanged at
the DAC select) was caught by `dc_error_typical`.

The RST pin came after that run and changed the modulator, `int1_step`
and `summer_start`. Only the runs below have been made since, each as
`signoff sim` of one bench at one corner, so the table above still shows
the earlier figures for those rows.

| Bench | Corner and input | Figures |
|---|---|---|
| `modulator` | tt, vin -0.45, 0, +0.45 V | 0, 0, 0.048 % FS; 0.400 to 0.401 mW; start-up 5.1 us |
| `modulator` | ss_cold, vin 0 V | 0 % FS; start-up 7.6 us |
| `modulator` | ss_cold, vin +0.45 V | 0 % FS; start-up 8.1 us, missed |
| `int1_step` | ss_hot | 106.8 ns for a 0.294 V step from zero; tail and pair margins 115 and 163 mV |
| `summer_start` | tt | no differing decision |

## 3. Sign-off

The project needs the `signoff` tool, which is installed on the project's
machines and is not part of this repository. `signoff run
signoff/modulator.toml` runs every bench at every corner and sample that the
locked limits name and judges each figure. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason.

The locked limits are in `signoff/modulator.limits.toml`, an equal copy of
the lock that `signoff run` compares by itself.

## 4. Use

Two commands do all the set-up on a fresh machine with the SKY130 PDK,
ngspice and `signoff`:

```
make run     # the modulator at tt for the three DC inputs: means, errors, power
make test    # pytest, then signoff run, then signoff/pending
```

`make run` prints, for each input, the sinc2-weighted bitstream mean
against its ideal value, the DC error and the power. `make alpha`, which is
not part of CI, runs `ota1_dc` on the schematic at tt and ss_hot, once on
the project and once on a copy in `build/alpha` whose cross-coupled pair is
deleted by `benches/no_cross_pair.patch`, and prints both gains. On the
present circuits it gives 42.9 and 41.4 dB at tt, and 39.7 and 38.8 dB at
ss_hot.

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
| RST | digital in | high resets both integrators and holds D low | held to 10.25 us, 1 ns edges, 50 ohm |
| D | digital out | bitstream | 20 fF load |

ph1 (sampling) is high while CLK is high. The comparator decides as ph1
falls, so D changes 1.3 to 3.0 ns after the falling edge of CLK and is
stable at the next rising edge, where a decimator captures it. These
delays come from the clock generator and comparator run alone at tt, ss
(1.62 V, -40 C) and ff (1.98 V, -40 C).

RST asserts the integrator reset at once, without a clock, so the reset
holds through the supply ramp. The release passes two flops clocked on the
rising edge of CLK, so the internal reset falls just after the second rising
edge that follows the fall of RST. Decision 0 is read at the next rising
edge. The testbenches drop RST at the falling edge at 10.25 us, which puts
the release at 11.0 us and decision 0 at 11.5 us. The DC error, the power
and `summer_start` skip 16 decisions from decision 0 and count the next 128.
Start-up is still measured from the supply ramp.

## 6. CI time

The table below gives the CPU time of one run of each bench on this
machine, measured with `time` around `signoff sim` of that bench alone, and
the number of runs that CI makes. The times of `ota1_dc`, `ota1_loop`,
`ota2_loop` and `trim` were measured on the present circuits. The others
were measured one revision earlier, before the last changes to the OTA
current sources and CMFB capacitors, which do not change the number of
devices by more than four. `ota1_dc` is slow at ff_cold because the clock
generator is (design notes, 2.21). The whole of `.ci/run` took 25 minutes on
8 cores (156 CPU minutes) with the previous `ota1_dc`, and has not been
timed since.

| Bench | CPU time of one run | Runs in CI |
|---|---|---|
| `ota1_dc` | 32 s (tt), 34 s (ss_cold), 5.4 min (ff_cold) | 4 corners x 8 samples |
| `int1_step` | 3.3 min (ss_hot) | 1 |
| `ota1_loop` | 20 s (tt), 45 s (ff_cold) | 4 |
| `ota2_loop` | 16 s (tt), 34 s (ff_cold) | 4 |
| `trim` | 1.1 min (tt, one sample) | 20 samples |
| `modulator` | 3.3 min (tt) | 4 corners x 3 inputs, and 3 more for the planted fault |
| `summer_start` | 11.4 min (tt, two macros) | 1 |

## 7. Contents

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each block, and the top level |
| `benches/` | ngspice testbenches and their post scripts |
| `measure/` | bitstream measurement (sinc2 mean, DC error, power, start-up) |
| `trim/` | production trim procedure in Tcl |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, test inputs and planted faults |
| `doc/` | design review and design notes |
