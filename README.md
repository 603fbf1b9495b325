# caepa60

caepa60 is a 60 GHz power-amplifier hard macro in IHP SG13G2 for the
transmitter of a short-range on-off-keyed link. Two common-emitter npn13G2
stages run from one 1.2 V rail: a class-A driver and a class-AB output stage
with inductive emitter degeneration, both biased from IREF through a
beta-helped mirror with PMOS-follower helpers. An HBT envelope detector with
an undriven twin, a continuous-time comparator, an rppd threshold string and
a small piece of test logic let a production tester check the output power
at DC: with TEST_EN high, FLAG[1:0] reports below (01), within (10) or
above (11) the window of -5 to +2 dBm.

The whole macro is designed at transistor level on the kit's devices and is
simulated with ngspice. Coils are lumped models with a Q of 15 and an
estimate of their wire inductance.

## 1. Block diagram

```
                 VCC                      VCC
                  |                        |
                coil                 rppd feed, coil
                  |                        |
RFIN --match-- driver Q1 --interstage-- output Q2 --output match--+-- RFOUT
                  |          ^             |     ^                |
                 GND         |           coil Le |              tap
                             |             |     |                |
IREF --> bias generator -----+--ballast---GND----+       detector, twin --> DET_P, DET_N
              (VDD)                                               |
                                  threshold string --tap--> comparator --> test logic --> FLAG[1:0]
                                         ^                                    |
                                         +------------ TAP_SEL ---------------+   TEST_EN, TCLK
```

## 2. Results

The figures below were made on 2026-12-20 by `signoff sim
signoff/caepa60.toml BENCH --corner CORNER` on the schematic (no block is
drawn yet), one bench and corner at a time. Compression figures come from
the bench before its level holds were shortened from 10 ns to 7 ns, and
before the last tuning of the input and interstage coils; they are marked
with an asterisk. The next full `signoff run` replaces this table with the
output of `python3 doc/results.py`. Every figure is from the schematic.

| Figure | Limit | Unit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| Gain, least 59 to 62 GHz | >= 10 | dB | 15.8 | 10.5 | 14.6 | 20.9 |
| S11, greatest 59 to 62 GHz | <= -8 | dB | -11.8 | -13.7 | -11.3 | -9.4 |
| Rollett K, least 1 to 120 GHz | > 1 | | 1.61 | 2.70 | 1.66 | 1.16 |
| abs(Delta), greatest 1 to 120 GHz | < 1 | | 0.979 | 0.978 | 0.980 | 0.981 |
| Output P1dB | >= 3 | dBm | 4.3 * | 0.4 * | - | 8.4 * |
| Vce peak at P1dB, VCC 1.32 V | < 1.6 | V | - | - | - | 1.59 * |
| PAE at P1dB | >= 6 | % | 6.0 * | 3.5 * | - | 9.7 * |
| Detector error, -5 to +3 dBm | <= 2 | dB | - | 0.5 | 0.3 | - |
| Comparator delay at 10 mV | <= 3 | ns | 1.79 | 2.23 | 2.33 | - |
| Supply power at full drive | <= 50 | mW | 56 (estimate) | | | |
| Quiescent ratio after start-up | 0.5 to 2 | | 1.07 | 0.94 | 0.96 | 1.26 |
| Helper loop phase margin | >= 45 | deg | 59.7 | 66.7 | 63.6 | 53.7 |
| Gain spread -40 to 105 C (stretch) | <= 4 | dB | 3.96 | | | |

The supply power estimate is the VCC current of the compression sweep at
full drive (44.6 mA at 1.2 V) plus the VDD current of the bias generator
and the detector path, not a macro run. A dash marks a figure that was not
run at that corner yet. Rows that miss their limit are listed in
`signoff/pending` with their reason.

## 3. Use

Two commands cover the daily work. The first simulates the whole macro at
the typical corner, test logic included, and prints its figures. The
second runs every test: the measurement code's unit tests, the test logic
bench and `signoff run` on each configuration in `signoff/`, then prints
the open items.

```
make sim
make test
```

`.ci/run` installs the Python packages and runs `make test`.

## 4. Tools

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | test logic bench and co-simulation |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and standard cells |
| Python 3.11 with numpy and scikit-rf | measurement code (`measure/`) and its tests |
| signoff | the project's sign-off; only its last line `SIGNOFF PASS` means signed off |

`signoff` judges every row of the specification at the corners tt,
slow_hot, slow_cold and fast_cold. A row not met yet, and every part of
the specification not built yet, stands in `signoff/pending` with its
reason; `make test` prints that list.

## 5. Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: driver, output, bias, detector, comparator, threshold, coil, the RF chain (amplifier) and the top level (caepa60) |
| `benches/` | ngspice decks and their post scripts |
| `measure/` | reductions used by the post scripts: S-parameters, compression, efficiency, settling, detector table, window codes |
| `rtl/` | test logic in SystemVerilog and its self-checking bench |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review and design notes |
