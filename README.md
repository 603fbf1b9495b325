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

RESULTS_TABLE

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
