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
  CLK --> [clockgen] --> ph1, ph1d, ph2, ph2d, strobe, DAC select
  IBIAS --> [bias] --> OTA currents, cmi, cmo
```

Each block is one hand-written SPICE subcircuit in `circuits/`. The top
level `circuits/modulator.spice` joins them with estimated wire loads and is
included by the testbenches.

## 2. Results

The table below lists every row of the specification with its latest
figure. Every figure comes from `signoff` on the schematic netlist with
estimated wire loads. The run column names the bench, the corner and the
input. Rows that are not yet met, or not yet built, are in
`signoff/pending`, which CI prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| DC error, typical | at most 2 % FS | 0.91 to 0.96 % FS | `modulator`, tt, vin -0.45, 0, +0.45 V |
| Analog power | at most 0.75 mW | 0.319 mW | `modulator`, tt, vin 0 V |
| Start-up | at most 8 us | 5.1 us | `modulator`, tt, all three inputs |
| ota1 DC gain, least of 32 codes | at least 40 dB | 44.2 dB | `ota1_dc`, tt, no mismatch |
| ota1 hysteresis, largest of 32 codes | at most 0.1 mV | 0.005 mV | `ota1_dc`, tt, no mismatch |
| ota1 phase margin, differential | at least 55 deg | 79.4 deg | `ota1_loop`, tt |
| ota1 phase margin, common mode | at least 45 deg | 87.6 deg | `ota1_loop`, tt |
| ota2 phase margin, differential | at least 55 deg | 87.6 deg | `ota2_loop`, tt |
| ota2 phase margin, common mode | at least 45 deg | 83.3 deg | `ota2_loop`, tt |
| First integrator settling | at most 200 ns | 189 ns | `int1_step`, ss_hot |
| Offset after trim, -40 to 125 C | at most 2.5 mV | 0.30 mV | `trim`, tt, 2 mismatch samples |
| Untrimmed offset over half-range, sigma | at most 0.25 | 0.053 | `trim`, tt, 2 mismatch samples |
| SNDR at -6 dBFS | at least 70 dB | not built | model |

Only `tt` figures are listed for rows that CI also runs at the other
corners. CI's own figures for every corner and sample are in
`build/signoff/modulator/` after `make test`.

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
against its ideal value, the DC error and the power.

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
| D | digital out | bitstream | 20 fF load |

ph1 (sampling) is high while CLK is high. The comparator decides as ph1
falls, so D changes 1.3 to 3.0 ns after the falling edge of CLK and is
stable at the next rising edge, where a decimator captures it. These
delays come from the clock generator and comparator run alone at tt, ss
(1.62 V, -40 C) and ff (1.98 V, -40 C).

## 6. CI time

The table below gives the CPU time of one run of each bench on this
machine, and the number of runs that CI makes.

| Bench | CPU time of one run | Runs in CI |
|---|---|---|
| `ota1_dc` | 29 s (tt) | 4 corners x 8 samples |
| `int1_step` | about 4 min (ss_hot) | 1 |
| `ota1_loop`, `ota2_loop` | about 1 min (tt) | 4 each |
| `trim` | about 37 s per sample (tt) | 20 samples |
| `modulator` | about 3.3 min (tt) | 4 corners x 3 inputs, and 3 more for the planted fault |
| `summer_start` | two macros in one run | 1 |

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
