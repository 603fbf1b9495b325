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

## 2. Pins

The macro has the pins below. Every limit holds over 1.08 to 1.32 V on each
supply and -40 to 105 C.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RFIN | input | VCC | RF input, 50 ohm, DC blocked inside |
| RFOUT | output | VCC | RF output into 50 ohm, DC blocked inside |
| VCC | supply | VCC | collectors of both RF stages, 1.2 V nominal |
| VDD | supply | VDD | bias generator, detector, comparator, threshold string and test logic, 1.2 V nominal |
| GND | ground | both | common ground and RF reference |
| IREF | input | VDD | 100 uA reference current into a diode-connected NMOS; zero turns the RF stages off |
| DET_P | output | VDD | detector output, the reading is V(DET_P) - V(DET_N); load at least 100 kohm, at most 1 pF |
| DET_N | output | VDD | undriven detector twin, foot of the threshold string |
| TEST_EN | input | VDD | high runs the window test, low holds the test logic in reset |
| TCLK | input | VDD | test clock, 1 GHz at most |
| FLAG[1:0] | output | VDD | 00 no result, 01 below, 10 within, 11 above the window of -5 to +2 dBm |

## 3. Results

The table below is the output of `python3 doc/results.py` on the
`spec/values.csv` of one whole `make test` run: `bash .ci/run` on a fresh
clone of commit d538cc9 with an empty HOME, made on 2026-12-21 on an eight-core
machine, which took 4423 s of wall time. Every figure is from the
schematic: no block is drawn yet. Where a row has several values at a
corner (mismatch samples, or VCC at 1.32 V for the Vce peak), the cell is
the worst of them. A dash marks a corner where the specification does not
set the row.

| Figure | Limit | Unit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| Gain, least 59 to 62 GHz | >= 10 | dB | 15.8 | 10.5 | 14.6 | 20.9 |
| Macro gain, test logic acting | >= 10 | dB | 15.9 | 10.5 | 14.6 | 21 |
| S11, greatest 59 to 62 GHz | <= -8 | dB | -11.8 | -13.7 | -11.2 | -9.37 |
| Rollett K, least 1 to 120 GHz | > 1 |  | 1.61 | 2.7 | 1.66 | 1.16 |
| abs(Delta), greatest 1 to 120 GHz | < 1 |  | 0.979 | 0.978 | 0.98 | 0.981 |
| Output P1dB | >= 3 | dBm | 3.52 | -0.436 | 1.52 | 7.68 |
| Vce peak at P1dB, VCC 1.32 V | < 1.6 | V | 1.48 | 1.41 | 1.45 | 1.57 |
| PAE at P1dB | >= 6 | % | 4.97 | 2.77 | 4.06 | 8.21 |
| Detector error, -5 to +3 dBm | <= 2 | dB | 0.0001 | 0.469 | 0.295 | 0.218 |
| Detector error, worst of 10 mismatch samples | <= 2 | dB | 0.223 | 0.683 | 0.415 | 0.31 |
| Window errors | 0 | steps | 0 | 0 | 0 | 0 |
| Window errors, worst of 6 mismatch samples | 0 | steps | 0 | - | - | - |
| Supply power at full drive | <= 50 | mW | 57.1 | - | - | - |
| Quiescent ratio after start-up, farthest from 1 | 0.5 to 2 |  | 1.07 | 0.935 | 0.959 | 1.26 |
| Helper loop phase margin | >= 45 | deg | 59.7 | 66.7 | 63.6 | 53.7 |
| Gain spread -40 to 105 C (stretch) | <= 4 | dB | 3.96 | - | - | - |
| Comparator delay at 10 mV (project row) | <= 3 | ns | 1.88 | 2.31 | 2.42 | 1.68 |
| Tap margin to comparator range (project row) | >= 50 | mV | 280 | 212 | 272 | 175 |
| Largest sg13_lv Vgs at power-up (project row) | <= 1.32 | V | 0.806 | 0.727 | 0.724 | 0.887 |
| RF stages with IREF at zero (project row) | <= 10 | uA | 1.41 | 6.95 | 0.666 | 0.718 |

The macro bench drives three steps per corner and reads FLAG at each; in
that run every step read the code that its output power calls for:

| Corner | Step 1 | Step 2 | Step 3 |
|---|---|---|---|
| tt | -10.9 dBm, FLAG 01 | -1.6 dBm, FLAG 10 | +6.0 dBm, FLAG 11 |
| slow_hot | -11.0 dBm, FLAG 01 | -2.1 dBm, FLAG 10 | +0.9 dBm, FLAG 10 |
| slow_cold | -11.0 dBm, FLAG 01 | -1.8 dBm, FLAG 10 | +4.5 dBm, FLAG 11 |
| fast_cold | -10.9 dBm, FLAG 01 | -1.4 dBm, FLAG 10 | +10.4 dBm, FLAG 11 |

The detector's table is made at typical, so at tt its reading error is
that of the table's interpolation alone.

At slow_hot the output compresses near 1 dBm, so the top step lands within
the window, not above it, and the code 11 is never judged there; this
follows from the P1dB miss below.

Not met, and listed in `signoff/pending` with their reasons: the output
P1dB at slow_hot and slow_cold, the PAE at P1dB at tt, slow_hot and
slow_cold, and the supply power at full drive. Full drive is 3 dB above
the typical input P1dB of -11.3 dBm; the top step is -8.1 dBm, just above
it, and there the VCC current is about 45 mA. The real-number model, the
logic flow and the drawn core are not built yet and stand there too.

## 4. Use

Two commands cover the daily work. The first simulates the whole macro at
the typical corner, test logic included, and prints its figures. The
second runs every test: the measurement code's unit tests, the test logic
bench, the layout script and `signoff run` on each configuration in
`signoff/`, then prints the open items.

```
make sim
make test
```

The other targets are listed below.

| Target | What it does |
|---|---|
| `make bench B=compression C=slow_hot` | one bench at one corner (any bench of `signoff/caepa60.toml`) |
| `make layout` | draws the driver, output stage and bias generator into `build/layout/` |
| `make layout-pictures` | the same, and the pictures `doc/layout_*.png` |
| `make detector-table` | remakes `benches/detector_table.csv` at typical |
| `make crossings` | sparams, compression and detector benches at the crossed corners of `benches/crossings.toml`, into `doc/crossings.txt` |

`.ci/run` installs the Python packages, checks the tools and runs
`make test`.

## 5. Tools

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | test logic bench and co-simulation |
| KLayout 0.30 Python module (`$PYTHON_EXE`) | the layout script `layout/draw_core.py` with the kit's PCells |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, PCells and standard cells |
| Python 3.11 with numpy, scipy and scikit-rf | measurement code (`measure/`) and its tests |
| signoff | the project's sign-off; only its last line `SIGNOFF PASS` means signed off |

`signoff` judges every row of the specification at the corners tt,
slow_hot, slow_cold and fast_cold in `signoff/caepa60.toml`, and each drawn
cell in a configuration of its own (`signoff/driver.toml`,
`signoff/output.toml`, `signoff/bias.toml`) with DRC, LVS and one block row.
A row not met yet, and every part of the specification not built yet,
stands in `signoff/pending` with its reason; `make test` prints that list.

## 6. Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: driver, output, bias, detector, comparator, threshold, coil, the RF chain (amplifier) and the top level (caepa60) |
| `layout/` | the klayout.db script that draws the core |
| `benches/` | ngspice decks, their post scripts, the crossed corners and the thermal coupling deck |
| `measure/` | reductions used by the post scripts: S-parameters, compression, efficiency, settling, detector table, window codes |
| `rtl/` | test logic in SystemVerilog and its self-checking bench |
| `signoff/` | sign-off configurations, locked limits and the open items |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review, design notes, results generator, layout pictures and design-run records |
