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
supply and -40 to 105 C except rf_off_current, which holds at the four
corners and fails at 105 C.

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
of commit 352f6b2 with ../shared beside it and HOME set to an empty folder,
made on 2026-12-22 on an eight-core machine that no other run shared. It
took 721 s of wall time and 67.7 CPU minutes (user and system time of all
its processes) and exited 0.

The run itself is summarised below.

| Run | Commit | Wall time | CPU time | Verdicts |
|---|---|---|---|---|
| `bash .ci/run` on a fresh clone, eight cores | 352f6b2 | 721 s (12 min) | 67.7 min | bias, driver, output, caepa60 PASS |

In the configuration caepa60 the driver, output stage and bias generator
are simulated from their extracted layouts, and the detector, threshold
string, comparator, coils and kit cells from their schematics; signoff's
values file marks those figures as schematic. A value marked x comes from
a bench whose blocks are all extracted. Where a row has several values at
a corner (mismatch samples, or a supply set by the row), the cell is the
worst of them. A dash marks a corner where the row is not set.

That run ended in SIGNOFF PASS for every configuration, with every row met
at every corner. The stretch row gain_temperature_spread (4.04 dB against
4) is missed and gates nothing. Its three planted faults (the driver's
bias sense line, the detector tap drawn at the trap capacitor's size and
the tally that counts one high sample of three as a reading above the
high tap) were caught, the rebuilt detector table, model parameter files
and model sweeps matched, and the layout fault of the output
configuration was caught by LVS. The open
items of `signoff/pending` are the five findings of the design review of
the built macro that are still open (DR27 to DR30 and DR35), and the
RF-off current at 105 C (design notes, section 19). The macro bench can
stop on a time step too small after a breakpoint while the output
reference sits in quasi-saturation, a known limit written down in the
design notes (section 23, "Stops on a time step too small").

Configuration `bias`, verdict PASS:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| startup_ratio: RF stage current for one emitter over its reference current after a 10 us supply ramp, farthest from 1 | 0.5 to 2 | 1.12 x | 1.07 x | 1.1 x | 1.22 x | met |
| reference_current: each one-emitter reference's current after a 10 us supply ramp over its share of IREF (x6 and x9 of 100 uA), farthest from 1 | 0.8 to 1.25 | 0.958 x | 0.895 x | 0.888 x | 1.03 x | met |

Configuration `caepa60`, verdict PASS:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| startup_gate_stress: largest sg13_lv gate-source or gate-drain voltage of any device in the netlist, during either power-up order, supplies ramped over 10 us | <= 1.32 V | 1.2 | 1.08 | 1.08 | 1.32 | met |
| rf_off_current: both RF stages with IREF at zero and the supplies up | <= 10 uA | 1.5 | 7.15 | 0.714 | 0.764 | met |
| compression_settled_pout: output power still to drift at the P1dB level, extrapolated over the thermal time constant | <= 0.05 dB | 0.00275 | 0.00445 | 0.013 | 0.00955 | met |
| compression_settled_icc: VCC current still to drift at the P1dB level, extrapolated over the thermal time constant | <= 0.5 % | 0.116 | 0.0519 | 0.0696 | 0.0539 | met |
| compression_small_signal: transient gain at a level at least 20 dB under the input P1dB, less the AC gain of the same deck at 60.5 GHz | -0.3 to 0.3 dB | -0.0378 | -0.025 | -0.0509 | -0.0432 | met |
| compression_detector: DET_P - DET_N through the typical table at every held compression level with its output in -5 to +3 dBm, the PA driving RFOUT | <= 2 dB | 0.0967 | 0.733 | 0.401 | 0.216 | met |
| collector_harmonic_load: output collector impedance magnitude at 121 GHz over that at 60.5 GHz, stage biased, RF ports in 50 ohm | <= 1 | 0.611 | 0.771 | 0.795 | 0.543 | met |
| window_edges: farther window edge from -5 and +2 dBm at RFOUT, from the reading against output power and the two taps | <= 2 dB | 0.279 | 0.299 | 0.0868 | 0.485 | met |
| window_edges_mismatch: the same window edges with mismatch | <= 2 dB | 0.716 | 0.714 | 0.414 | 0.536 | met |
| window_edges_supply: the same window edges with VDD at either end of its range | <= 2 dB | 0.405 | - | - | - | met |
| threshold_startup: low tap above DET_N after a 20 us VDD ramp from zero, over its DC value | 0.95 to 1.05 | 1 | 1 | 1 | 1 | met |
| drive_steps: farther of the two lower drive steps from -11 and -1.5 dBm at RFOUT | <= 1 dB | 0.205 | 0.184 | 0.253 | 0.246 | met |
| tap_settle: comparator settled ahead of the first counted high-tap sample, TCLK at 1 GHz, at each step's overdrive | >= 0.2 ns | 1.22 | 1.05 | 1 | 1.34 | met |
| comparator_delay: comparator delay at 10 mV overdrive, either edge | <= 3 ns | 2.15 | 2.6 | 2.73 | 1.95 | met |
| comparator_range: least distance of either threshold tap from the edge of the comparator input range | >= 50 mV | 265 | 205 | 240 | 152 | met |
| half_carrier: half carrier (30.25 GHz) at RFOUT against the carrier at the full-drive step of the whole macro | <= -40 dBc | -69.6 | -81.3 | -74.8 | -69.3 | met |
| supply_settled: supply power still to drift at the top step, extrapolated over the thermal time constant | <= 0.5 % | 0.0716 | - | - | - | met |
| logic_cosim_within: test logic in d_cosim behind kit cells reads a level between the taps as 10 | >= 1 | 1 | 1 | 1 | 1 | met |
| logic_cosim_above: the same co-simulation reads a level above both taps as 11 | >= 1 | 1 | 1 | 1 | 1 | met |
| logic_gate_bench: self-checking bench around the routed netlist of the stock flow, kit cell models at zero delay | <= 0 | 0 | - | - | - | met |
| logic_gate_reset: outputs of the routed netlist still unknown after reset | <= 0 | 0 | - | - | - | met |
| model_window_edges: farther window edge of the real-number model from -5 and +2 dBm at RFOUT, where its fitted detector law crosses each tap | <= 2 dB | 0.239 | 0.317 | 0.107 | 0.475 | met |
| function_typical: whole macro with test logic acting, 60.5 GHz gain at the lowest drive step | >= 10 dB | 16.9 | - | - | - | met |
| function: whole macro with test logic acting, 60.5 GHz gain at the lowest drive step | >= 10 dB | 16.9 | 12 | 16 | 21.5 | met |
| test_mode: drive steps whose FLAG code contradicts the true output power | <= 0 steps | 0 | 0 | 0 | 0 | met |
| test_mode_mismatch: test mode with detector and comparator mismatch | <= 0 steps | 0 | - | - | - | met |
| supply_power: whole macro, all supplies, at full drive | <= 50 mW | 49.8 | - | - | - | met |
| gain: least |S21| from 59 to 62 GHz | >= 10 dB | 16.7 | 11.8 | 15.8 | 21.3 | met |
| input_match: greatest |S11| from 59 to 62 GHz | <= -8 dB | -18.9 | -18.9 | -17.8 | -13.5 | met |
| stability_k: least Rollett K from 1 to 120 GHz | >= 1 | 2.64 | 4.04 | 2.36 | 1.82 | met |
| stability_delta: greatest |Delta| from 1 to 120 GHz | <= 1 | 0.983 | 0.982 | 0.983 | 0.984 | met |
| bias_startup: RF stage quiescent current after a slow supply ramp, over its design value | 0.5 to 2 | 1.08 | 0.96 | 0.963 | 1.25 | met |
| bias_loop: phase margin of the bias generator's helper loop | >= 45 deg | 55.6 | 60.5 | 60.4 | 54 | met |
| p1db: output 1 dB compression point at 60.5 GHz | >= 3 dBm | 6.32 | 3.36 | 4.64 | 8.32 | met |
| vce_peak: output HBT peak collector-emitter voltage at the P1dB drive | <= 1.6 V | 1.44 | 1.35 | 1.37 | 1.52 | met |
| pae: power-added efficiency at output P1dB, VCC of both RF stages | >= 6 % | 10.3 | 6.55 | 8.99 | 12.7 | met |
| p1db_stretch: stretch goal for output P1dB at typical | >= 6 dBm | 6.32 | - | - | - | met (stretch) |
| gain_temperature_spread: stretch goal, 60.5 GHz gain spread from -40 to 105 C | <= 4 dB | 4.04 | - | - | - | not met (stretch) |
| detector: output power read through the typical table, -5 to +3 dBm | <= 2 dB | 0.0005 | 0.496 | 0.316 | 0.266 | met |
| detector_mismatch: the same reading with mismatch | <= 2 dB | 0.238 | 0.703 | 0.427 | 0.347 | met |
| model_agreement: real-number model output P1dB against the transistors | <= 0.5 dB | 0.0956 | 0.133 | 0.0951 | 0.0924 | met |
| logic_bench: self-checking bench around the model | <= 0 | 0 | - | - | - | met |
| logic_reset: outputs still unknown after reset | <= 0 | 0 | - | - | - | met |
| flow_violations: routing, DRC and antenna violations of the routed test logic | <= 0 | 0 | - | - | - | met |
| flow_setup: worst setup slack, slow and fast, 5% derate | >= 0 ns | 0.082 | - | - | - | met |
| flow_hold: worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.123 | - | - | - | met |

Configuration `driver`, verdict PASS:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| chain_gain: least gain of the RF chain from 59 to 62 GHz with the drawn driver | >= 10 dB | 17.3 x | 12.5 x | 16.5 x | 21.8 x | met |

Configuration `output`, verdict PASS:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Mark |
|---|---|---|---|---|---|---|
| fast_p1db: output P1dB of the RF chain with the drawn output stage, 1 ns holds, referred to the AC gain | >= 3 dBm | 6.26 x | 3.36 x | 4.63 x | 8.28 x | met |

The macro bench drives three steps per corner and reads FLAG at each; in
that run every step read the code that its output power calls for.

| Corner | Step 1 | Step 2 | Step 3 (full drive) |
|---|---|---|---|
| tt | -10.8 dBm, FLAG 01 | -1.4 dBm, FLAG 10 | +7.8 dBm, FLAG 11 |
| slow_hot | -10.8 dBm, FLAG 01 | -1.5 dBm, FLAG 10 | +4.1 dBm, FLAG 11 |
| slow_cold | -10.7 dBm, FLAG 01 | -1.4 dBm, FLAG 10 | +6.5 dBm, FLAG 11 |
| fast_cold | -10.8 dBm, FLAG 01 | -1.3 dBm, FLAG 10 | +9.8 dBm, FLAG 11 |

Full drive is 3 dB above the typical input P1dB, -6.7 dBm available, as
`benches/macro_drive.inc` sets it. The supply power of 49.8 mW at full
drive, 0.2 mW under its limit (design notes, section 29), holds VCC and VDD
with the test logic's kit cells, and the co-simulated logic itself draws no
current. The routed logic would draw about 1.8 mW at typical with TCLK at 1
GHz (the flow's power report at commit f259525, with its default activity),
almost all of it in its clock tree and flops. It runs only in test mode. In
operation TCLK is stopped and the logic only leaks, so the figure at full
drive stands for the transmitter, and with the test clock running at 1 GHz
the macro would draw about 51.6 mW at typical full drive.

The drawn cells have the areas and wiring capacitances below, from the
LVS and extraction of the same run.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| driver | 18972 | 258 |
| output | 22374 | 205 |
| bias | 14381 | 281 |

One whole run sums 67.7 CPU minutes, under the 180 that let CI land on a
two-core machine within its 120 minutes. By the time each run folder took
(`python3 doc/results.py --cpu`), the macro bench is 19.6 minutes of it
(ten runs), the detector bench 14.9 (46 runs), the compression bench 13.4
(eight runs), the model and model_detector benches 3.3, the comparator
bench 3.1, the flow 2.7 and the output configuration's block bench 1.9.
Down from 587 and then 266 CPU minutes by the levers of the design notes
(sections 22 and 28).

## 4. Real-number model

The real-number model `model/caepa60_model.sv` describes the macro by the
equations below, with amplitudes in peak volts at 60.5 GHz or at the given
frequency. Its parameters are fitted at each corner by the model_params
bench (`benches/model.py --params`) from block runs of the same netlist
that the other benches simulate: the driver and the output stage apart,
each between networks that match its neighbour's impedance at 60.5, 121
and 181.5 GHz and driven in 1 dB levels up to at least the macro's full
drive (-6.7 dBm available), and the detector with the threshold string and
the comparator alone, each of its levels held until the reading settles.
It writes the parameters to four significant digits. `make test` runs it
at the four corners ahead of sign-off (`make model-params-built`), and the
rebuilt check of the sign-off run holds each committed parameter file
under `model/params` equal to the one that it wrote.

The model bench (`benches/model.py`) then runs the model in Icarus with the
committed parameters of its corner and the RF chain on transistors at 1 dB
levels around the model's P1dB, each held 3 ns or longer while its output
still drifts, and at full drive. It prints the difference of the two P1dB
values referred to the AC gain (model_agreement, at most 0.5 dB). A third
command bench, model_detector (`benches/model.py --detector`), runs the
detector deck and fit alone and prints, from the detector law and taps as
the parameter file writes them, the output power at which the model's
reading crosses each tap and the farther of the two edges from -5 and
+2 dBm (model_window_edges, at most 2 dB, the bound of the transistor row
window_edges). The detector tap fault is judged on that row, so it reruns
the detector alone at each corner.

| Part | Equation |
|---|---|
| Stage gain | \|H(f)\| = g / prod sqrt(1 + q_i^2 (f/f_i - f_i/f)^2), two resonances for the driver, one for the output stage |
| AM-AM | x = \|H(f)\| v_in (1 + a v_in), v_out = x / (1 + (x/vsat)^(2p))^(1/(2p)) |
| Interstage | v = v_drv 10^(l(v)/20), l(v) = lmax u^n / (1 + u^n), u = v/vl |
| Supply current | i = iq + di u^m / (1 + u^m), u = v_in/vk |
| Detector | reading = r0 + nvt ln I0(c v_out / nvt) |
| Window | the comparator sets CMP from the reading against tap_low or tap_high, and `rtl/caepa60_test.sv` gives FLAG |

The driver's input is the EMF of the 50 ohm source, and PAE counts the VCC
supply of both stages. `make model-params` runs the model_params bench at
the four corners and copies its parameter files to `model/params/`, so
after a change to a cell or to the block runs the files must be remade
with it and committed. The fits converge to a relative tolerance of 1e-14,
far under the written precision, so that the last bits of a simulation do
not reach the files. Two runs at each corner (`make model-params` at
f9384c7 and a second run at 22307ed) wrote byte-identical files, and the
split into model_params and model (`make model-params` at a968da6) wrote
the same values again with the new command in the first line. `make model-sweeps` writes `doc/model/` from them:
output power, gain and PAE from -30 to +5 dBm in 0.25 dB steps, gain from
50 to 70 GHz, and at tt the reading and FLAG from -10 to +8 dBm in 0.1 dB
steps. Above the block runs' highest drive (-5.0 dBm available
at tt, -0.1 at slow_hot, -4.2 at slow_cold and -6.7 at fast_cold) the power
sweep extrapolates the fitted laws.

The tables below give the figures of the model and model_detector
benches in the whole run of section 3 (commit 352f6b2). The committed
parameter files are those of `make model-params` at the same commit, and
that run's rebuilt check found them equal to its own.

| Corner | Model P1dB (dBm) | Transistors (dBm) | Difference (dB) | Model window edges (dBm) | Edge error (dB) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 6.14 | 6.23 | 0.10 | -5.24, +1.83 | 0.24 | 0.46 |
| slow_hot | 3.40 | 3.27 | 0.13 | -4.68, +2.29 | 0.32 | 0.39 |
| slow_cold | 4.51 | 4.61 | 0.10 | -4.89, +1.97 | 0.11 | 0.50 |
| fast_cold | 8.16 | 8.25 | 0.09 | -5.47, +1.54 | 0.47 | 0.62 |

The CPU minutes are the model bench's own, as it prints them. At full
drive the model and the transistors give the output powers below.

| Corner | Model (dBm) | Transistors (dBm) | Model high by (dB) | Half carrier at RFOUT (dBc) |
|---|---|---|---|---|
| tt | 7.88 | 7.83 | 0.04 | -73.1 |
| slow_hot | 4.16 | 4.16 | 0.00 | -63.8 |
| slow_cold | 6.49 | 6.46 | 0.03 | -77.9 |
| fast_cold | 9.67 | 9.79 | -0.13 | -69.1 |

The model holds up to full drive at every corner, within 0.13 dB. In the
sweep at tt (`make model-sweeps` at 7852a68) the low window
edge falls between -5.3 and -5.2 dBm and the high edge between +1.8 and
+1.9 dBm.

## 5. Test logic flow

`make flow` takes `rtl/caepa60_test.sv` through the kit's stock OpenROAD
flow on sg13g2_stdcell with TCLK at 1.0 ns, the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners and a 5 % derate, and then runs the
self-checking bench on the final netlist with the kit's cell models at zero
delay. The signoff bench `flow` runs the same script. At commit 0fa85fe it
took 452 s of wall time and 7.4 CPU minutes while other simulations shared
the machine.

A reading takes three comparator samples on each tap, and two of three
decide each tap. It lasts 11 TCLK cycles, and the first after TEST_EN
rises 13. The phase counter is a twisted ring of six flops that counts the
11 phases, and each window, the last phase, the tally clear and TAP_SEL are
flops decoded a cycle ahead, so that no decode lies in a tally's path. Each
tally is a two-bit thermometer whose second bit is the decision. TAP_SEL
moves on the edge that takes the last sample of the old tap, so the
comparator settles for three cycles on the high tap and four on the low tap
of a following reading.

The table below gives the figures of `signoff sim signoff/caepa60.toml flow`
at commit 0fa85fe. The whole run of section 3 predates this logic and read
the earlier one of five samples a tap (design notes, section 27, "Three
samples a tap").

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Setup slack (ns) | 0.082 | 0.346 | at least 0 |
| Hold slack (ns) | 0.291 | 0.123 | at least 0 |
| Routing DRC, antenna, slew, capacitance and fanout violations | 0 | 0 | 0 |
| TCLK pin to TAP_SEL (ns) | 0.815 | 0.335 | at most 0.9 (SDC) |
| TCLK pin to FLAG (ns) | 0.869 | 0.354 | two cycles (SDC) |
| Power, the flow's default activity (mW) | 1.23 | 1.86 | |
| Gate-level bench failures and unknown outputs | 0 | | 0 |

The routed logic holds 58 cells and 21 flops on a die of 94.50 x 94.50 um,
most of it the stock power ring's margin. At typical (1.20 V, 25 C) it
draws 1.53 mW with TCLK at 1 GHz, as `openroad -exit -no_init
flow/power_typical.tcl` reads the final database of that run with the
typical Liberty. The macro and co-simulation benches model the logic's
outputs 0.9 ns after TCLK, the SDC's bound for TAP_SEL.

## 6. Use

Three commands cover the daily work. The first is a quick look at the
S-parameter bench at typical, with the gain, the input match and K against
their limits. The second simulates the whole macro at the typical corner,
test logic included, and prints each of its rows with its limit and
signoff's status. The third runs every test: the measurement code's unit
tests, the test logic bench, the layout script and `signoff run` on each
configuration in `signoff/`, then prints the open items.

```
make quick
make sim
make test
```

`make quick` and `make sim` print the table that `signoff sim` leaves in
`build/signoff/caepa60.sim.BENCH/spec/table.md`, and keep the rest of its
output, every figure of every run, in a log under `build/sim/` whose path
they print. A long run prints the elapsed time and the finished runs every
minute, since ngspice prints no progress in batch mode. `signoff sim` exits
with 1 both for a missed row and for a failed simulation, which leaves its
rows not measured. Both commands therefore read the table and exit non-zero
only for a failed simulation. A missed row is printed as missed and does not
stop them, because `make test` is the sign-off.

The times below were measured at commit a5f3e7c on the eight-core machine
while other runs shared it, and `make test` in the whole run of section 3.

| Command | Wall time | CPU time |
|---|---|---|
| `make quick` | 10 s | 10 s |
| `make sim` | 11.6 min | 11.3 min |
| `make plots` | 42 min | 79 min |
| `make test` in `bash .ci/run` | 12 min | 67.7 min (section 3) |

The other targets are listed below.

| Target | What it does |
|---|---|
| `make bench B=compression C=slow_hot` | one bench at one corner (any bench of `signoff/caepa60.toml`) |
| `make plots` | sparams, detector and compression benches at the four corners, two simulations at a time, then the datasheet plots `doc/plot_*.png`. It stops while the model's sweeps `doc/model/pout_CORNER.csv` are missing, and `PLOT_OPTIONS=--no-model` draws without the model |
| `make layout` | draws the driver, output stage and bias generator into `build/layout/` |
| `make layout-pictures` | the same, and the pictures `doc/layout_*.png` |
| `make detector-table` | remakes `benches/detector_table.csv` at typical |
| `make model-params` | the model bench at the four corners, its parameter files copied to `model/params/` |
| `make model-sweeps` | the model's power, frequency and detector sweeps into `doc/model/`, from the committed parameter files |
| `make flow` | the test logic through the stock OpenROAD flow into `build/flow/`, and its gate-level bench |
| `make crossings` | sparams, compression, detector, comparator, startup and biasloop benches at the crossed corners of `benches/crossings.toml`, two at a time, each into its section of `doc/crossings.txt`; `CROSSING_BENCHES="startup biasloop"` runs some of them, and a failed run or a missed row fails the target |

The datasheet's tables are remade from the folder of a whole run with
`python3 doc/results.py build/signoff --datasheet --run "WORDS THAT NAME THE RUN" > doc/datasheet_results.rst`,
which needs the klayout module for the core outline.

`.ci/run` installs the Python packages, checks the tools and runs
`make test`. The environment must name the Python with the klayout module
(`PYTHON_EXE`) and the OpenROAD flow folder (`FLOW_HOME`). Neither has a
default, and `.ci/run`, `make test` and every target that needs one stop
with an error while it is unset.

## 7. Tools

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim (ivlng) | every bench |
| Icarus Verilog 13 | test logic bench, co-simulation, gate-level bench and the real-number model |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | the test logic's flow (`make flow`) |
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

## 8. Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: driver, output, bias, detector, comparator, threshold, coil, the RF chain (amplifier) and the top level (caepa60) |
| `layout/` | the klayout.db script that draws the core |
| `benches/` | ngspice decks, their post scripts, the crossed corners, the thermal coupling deck and the summary script of `make quick`, `make sim` and `make plots` |
| `measure/` | reductions used by the post scripts: S-parameters, compression, efficiency, settling, detector table, window codes, model fits |
| `model/` | the real-number model, its sweep bench, the committed parameter files of each corner and `model.mk` |
| `rtl/` | test logic in SystemVerilog and its self-checking bench |
| `flow/` | the flow script, its configuration and constraints, the figure reports and the power report at typical |
| `signoff/` | sign-off configurations, locked limits and the open items |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet and its generated tables, design review, design notes, results and plot generators, layout pictures, plots, the model's sweeps (`doc/model/`) and design-run records |
