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
simulated with ngspice. The driver, the output stage and the bias generator
are drawn (`layout/draw_core.py`) and every bench simulates them from their
extracted layouts. Coils are lumped models with a Q of 15 and an estimate
of their wire inductance.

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

The tables below are the output of `python3 doc/results.py` on the
sign-off folders of one whole `make test`: `bash .ci/run` on a fresh clone
of commit d1b9f2e with HOME set to an empty folder, made on 2026-12-21 on
an eight-core machine that other design runs shared for its first 40
minutes. It took 5461 s of wall time and 587 CPU minutes (user and system
time of all its processes). The output configuration was run again after
commit 6874050 changed its block bench, and its table is from that run.

The run itself is summarised below.

| Run | Commit | Wall time | CPU time | Verdicts |
|---|---|---|---|---|
| `bash .ci/run` on a fresh clone, eight cores | d1b9f2e | 5461 s (91 min) | 587 min | bias, driver PASS; caepa60, output FAIL (see below) |

In the configuration caepa60 the driver, output stage and bias generator
are simulated from their extracted layouts, and the detector, threshold
string, comparator, coils and kit cells from their schematics; signoff's
values file marks those figures as schematic. A value marked x comes from
a bench whose blocks are all extracted. Where a row has several values at
a corner (mismatch samples, or a supply set by the row), the cell is the
worst of them. A dash marks a corner where the row is not set.

That run ended in SIGNOFF PASS for bias and driver and in SIGNOFF FAIL for
caepa60 and output. In caepa60 every row was met except those of the model
and the logic flow, which are not built and stand in `signoff/pending`.
The configuration failed on two checks that later commits mend without
changing a simulated figure. The rebuilt check found no detector table
under `build/`, which commit 14d7e6e now makes before sign-off. The planted
mirror fault in the bias generator moved no figure, because the drawn bias
generator is simulated from its layout; commit e07884f replaces it with a
fault on the top level's sense wiring, which fails bias_startup at all four
corners in a separate run of the start-up bench. The output configuration
missed its block row at slow_hot (2.82 dBm) while its bench put the drawn
output stage between schematic neighbours, although the coils are tuned
for the extracted core. With the extracted driver and bias generator as
neighbours it reads 3.35 dBm there and the configuration ends in SIGNOFF
PASS. Whether the whole run now ends in SIGNOFF OPEN is left to the next
CI run.

Configuration `bias`, verdict PASS:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| startup_ratio: RF stage current for one emitter over its reference current after a 10 us supply ramp, farthest from 1 | 0.5 to 2 | 1.12 x | 1.07 x | 1.1 x | 1.21 x | met |

Configuration `caepa60`, verdict FAIL:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| startup_gate_stress: largest sg13_lv gate-source or gate-drain voltage of any device in the netlist, during either power-up order | <= 1.32 V | 1.2 | 1.08 | 1.08 | 1.32 | met |
| rf_off_current: both RF stages with IREF at zero and the supplies up | <= 10 uA | 1.6 | 7.23 | 0.781 | 0.834 | met |
| compression_settled_pout: output power still to drift at the P1dB level, extrapolated over the thermal time constant | <= 0.05 dB | 0.00754 | 0.0114 | 0.00314 | 0.006 | met |
| compression_settled_icc: VCC current still to drift at the P1dB level, extrapolated over the thermal time constant | <= 0.5 % | 0.092 | 0.0347 | 0.0466 | 0.0501 | met |
| compression_small_signal: transient gain at a level at least 20 dB under the input P1dB, less the AC gain of the same deck at 60.5 GHz | -0.3 to 0.3 dB | -0.0374 | -0.0352 | -0.0507 | -0.0423 | met |
| compression_detector: DET_P - DET_N through the typical table at every held compression level with its output in -5 to +3 dBm, the PA driving RFOUT | <= 2 dB | 0.0237 | 0.665 | 0.323 | 0.267 | met |
| collector_harmonic_load: output collector impedance magnitude at 121 GHz over that at 60.5 GHz, stage biased, RF ports in 50 ohm | <= 1 | 0.617 | 0.777 | 0.803 | 0.55 | met |
| window_edges: farther window edge from -5 and +2 dBm at RFOUT, from the reading against output power and the two taps | <= 2 dB | 0.221 | 0.447 | 0.166 | 0.475 | met |
| window_edges_mismatch: the same window edges with mismatch | <= 2 dB | 0.665 | 0.876 | 0.496 | 0.528 | met |
| window_edges_supply: the same window edges with VDD at either end of its range | <= 2 dB | 0.353 | - | - | - | met |
| threshold_startup: low tap above DET_N after a 20 us VDD ramp from zero, over its DC value | 0.95 to 1.05 | 1 | 1 | 1 | 1 | met |
| drive_steps: farther of the two lower drive steps from -11 and -1.5 dBm at RFOUT | <= 1 dB | 0.0935 | 0.104 | 0.153 | 0.112 | met |
| tap_settle: comparator settled ahead of the first counted high-tap sample, TCLK at 1 GHz, at each step's overdrive | >= 0.2 ns | 0.844 | 0.621 | 0.577 | 1.01 | met |
| comparator_delay: comparator delay at 10 mV overdrive, either edge | <= 3 ns | 2.06 | 2.48 | 2.62 | 1.89 | met |
| comparator_range: least distance of either threshold tap from the edge of the comparator input range | >= 50 mV | 268 | 210 | 248 | 155 | met |
| supply_settled: supply power still to drift at the top step, extrapolated over the thermal time constant | <= 0.5 % | 0.0581 | - | - | - | met |
| logic_cosim_within: test logic in d_cosim behind kit cells reads a level between the taps as 10 | >= 1 | 1 | 1 | 1 | 1 | met |
| logic_cosim_above: the same co-simulation reads a level above both taps as 11 | >= 1 | 1 | 1 | 1 | 1 | met |
| function_typical: whole macro with test logic acting, 60.5 GHz gain at the lowest drive step | >= 10 dB | 17.2 | - | - | - | met |
| function: whole macro with test logic acting, 60.5 GHz gain at the lowest drive step | >= 10 dB | 17.2 | 12.3 | 16.4 | 21.8 | met |
| test_mode: drive steps whose FLAG code contradicts the true output power | <= 0 steps | 0 | 0 | 0 | 0 | met |
| test_mode_mismatch: test mode with detector and comparator mismatch | <= 0 steps | 0 | - | - | - | met |
| supply_power: whole macro, all supplies, at full drive | <= 50 mW | 49.2 | - | - | - | met |
| gain: least |S21| from 59 to 62 GHz | >= 10 dB | 17.1 | 12.2 | 16.3 | 21.7 | met |
| input_match: greatest |S11| from 59 to 62 GHz | <= -8 dB | -17.6 | -18.8 | -17.9 | -13.1 | met |
| stability_k: least Rollett K from 1 to 120 GHz | >= 1 | 2.43 | 3.73 | 2.15 | 1.67 | met |
| stability_delta: greatest |Delta| from 1 to 120 GHz | <= 1 | 0.983 | 0.982 | 0.983 | 0.983 | met |
| bias_startup: RF stage quiescent current after a slow supply ramp, over its design value | 0.5 to 2 | 1.08 | 0.962 | 0.966 | 1.25 | met |
| bias_loop: phase margin of the bias generator's helper loop | >= 45 deg | 56.3 | 60.8 | 61.1 | 54.8 | met |
| p1db: output 1 dB compression point at 60.5 GHz | >= 3 dBm | 6.31 | 3.34 | 4.69 | 8.31 | met |
| vce_peak: output HBT peak collector-emitter voltage at the P1dB drive | <= 1.6 V | 1.44 | 1.35 | 1.38 | 1.52 | met |
| pae: power-added efficiency at output P1dB, VCC of both RF stages | >= 6 % | 10.3 | 6.62 | 9.13 | 12.8 | met |
| p1db_stretch: stretch goal for output P1dB at typical | >= 6 dBm | 6.31 | - | - | - | met (stretch) |
| gain_temperature_spread: stretch goal, 60.5 GHz gain spread from -40 to 105 C | <= 4 dB | 4.1 | - | - | - | not met (stretch) |
| detector: output power read through the typical table, -5 to +3 dBm | <= 2 dB | 0.0004 | 0.595 | 0.342 | 0.297 | met |
| detector_mismatch: the same reading with mismatch | <= 2 dB | 0.246 | 0.812 | 0.454 | 0.378 | met |
| model_agreement: real-number model output P1dB against the transistors | <= 0.5 dB | - | - | - | - | not met |
| logic_bench: self-checking bench around the model | <= 0 | 0 | - | - | - | met |
| logic_reset: outputs still unknown after reset | <= 0 | 0 | - | - | - | met |
| flow_violations: routing, DRC and antenna violations of the routed test logic | <= 0 | - | - | - | - | not met |
| flow_setup: worst setup slack, slow and fast, 5% derate | >= 0 ns | - | - | - | - | not met |
| flow_hold: worst hold slack, slow and fast, 5% derate | >= 0 ns | - | - | - | - | not met |

Configuration `driver`, verdict PASS:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| chain_gain: least gain of the RF chain from 59 to 62 GHz with the drawn driver | >= 10 dB | 17.7 x | 12.9 x | 16.9 x | 22.2 x | met |

Configuration `output`, verdict PASS:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| fast_p1db: output P1dB of the RF chain with the drawn output stage, 1 ns holds, referred to the AC gain | >= 3 dBm | 6.3 x | 3.35 x | 4.7 x | 8.29 x | met |

The macro bench drives three steps per corner and reads FLAG at each; in
that run every step read the code that its output power calls for.

| Corner | Step 1 | Step 2 | Step 3 (full drive) |
|---|---|---|---|
| tt | -10.9 dBm, FLAG 01 | -1.5 dBm, FLAG 10 | +7.8 dBm, FLAG 11 |
| slow_hot | -10.9 dBm, FLAG 01 | -1.6 dBm, FLAG 10 | +3.9 dBm, FLAG 11 |
| slow_cold | -10.8 dBm, FLAG 01 | -1.4 dBm, FLAG 10 | +6.4 dBm, FLAG 11 |
| fast_cold | -10.9 dBm, FLAG 01 | -1.4 dBm, FLAG 10 | +8.1 dBm, FLAG 11 |

Full drive is 3 dB above the typical input P1dB (-10.3 dBm available,
`benches/macro_drive.inc`). The supply power of 49.2 mW at full drive holds
VCC and VDD with the test logic's kit cells; the co-simulated logic itself
draws no current in the simulation. Its supply is estimated at about
0.2 mA from VDD with TCLK at 1 GHz (0.1 mA at 500 MHz), about 0.25 mW, which
leaves the typical full-drive power under 50 mW.

The drawn cells have the areas and wiring capacitances below, from the
LVS and extraction of the same run.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| driver | 18972 | 258 |
| output | 27204 | 223 |
| bias | 16395 | 415 |

One whole run sums 587 CPU minutes, against 200 that a two-core machine
allows within CI's 120 minutes; the macro bench with the core extracted is
most of it (ten runs of 30 to 50 CPU minutes). This stands in
`signoff/pending`.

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
