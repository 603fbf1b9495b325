======================
caepa60 design review
======================

1. Scope
========

The plan was reviewed against the specification and the locked rows before
any circuit existed, and a second reading of the plan added two cases on the
verification method (R1 and R2). Each case below keeps its identifier, its
failing case, its severity, the fix taken in the design and the run in this
project that covers it. The covering runs are the benches of
``signoff/caepa60.toml``; a case whose run is not yet passing is listed in
``signoff/pending``.

The built macro was reviewed at commit d04435a, with every row met at the
four corners and the driver, output stage and bias generator drawn and
extracted for capacitance (DR27 to DR36). That review ran ``.ci/run`` on a
fresh clone, ran its own compression deck on the extracted core at
slow_hot, read the cells, benches, layout script, drawn GDS and documents,
and audited the records. DR27 to DR30 and DR35 are open. They wait for the
RF layout and ground model of the core, for the absolute maximum ratings
and for a recorded coil run, and each stands in ``signoff/pending``.

2. Findings
===========

The table lists every case with its fix and its covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - DR1
     - 100 uA into a one-emitter reference runs at 0.1 mA per emitter, so the
       output stage idles at 2 mA and the gain collapses with fT.
     - serious
     - IREF enters an NMOS diode, and a PMOS mirror feeds each one-emitter
       reference a multiple of IREF (``cells/bias.spice``).
     - startup (bias_startup), macro gain at every corner
   * - DR2
     - A 15 um Le return gives Le above 12 pH and a Vce peak above 1.6 V at
       1.32 V.
     - serious
     - Le is a small coil with a short return wire (xle in
       ``cells/amplifier.spice``), and the output collector is fed through
       an rppd (xrf in ``cells/output.spice``).
     - compression (vce_peak) at 1.32 V, first run at fast_cold
   * - DR3
     - One npn13G2 instance each for the driven HBT and its twin leaves a
       4 mV sigma offset, 0.65 to 1.4 dB as the worst of ten samples.
     - serious
     - Driven HBT and twin are four separate instances each, with their own
       matched sinks.
     - detector_mismatch, ten samples at each corner
   * - DR4
     - At slow_cold a PMOS input pair reaches only 0.33 to 0.45 V, so the
       upper tap sat outside the comparator's range.
     - serious
     - DET_N near 0.1 V, comparator range measured at each corner with both
       taps at least 50 mV inside it.
     - comparator (comparator_range), macro at slow_cold
   * - DR5
     - Taps made of a fixed current times absolute rppd move 11 % with
       process, a 0.7 dB shift of each window edge.
     - serious
     - String current set by a voltage across an rppd matched to the string,
       so the taps follow resistor ratios.
     - macro (test_mode) at slow_hot and fast_cold
   * - DR6
     - One reference beside the output HBT also biased the driver, whose
       current would fall 12 to 23 % when the output heats.
     - serious
     - Separate references and helper loops for the two stages. With the
       drawn spacing and npn13G2_5t the coupling moves the output stage's
       current by 1.3 % at most (design note 16).
     - compression (p1db, pae); benches/thermal_coupling.sp, outside CI
   * - DR7
     - The CPU time of the benches was undercounted by half.
     - minor
     - Compression levels held 7 ns (4 ns for the three lowest), with the
       remaining thermal drift extrapolated and held to a row; one reading
       per macro step; the macro deck keeps ngspice's default trtol under
       co-simulation. A whole run took 4423 s on eight cores.
     - CI wall time in the README's results
   * - DR8
     - Macro steps fixed at typical land within 2 dB of a window edge at
       slow_hot.
     - minor
     - The small-signal gain at each corner sets the two lower steps, so
       RFOUT lands near -11 and -1.5 dBm; the top step is full drive.
       In the run of d538cc9 the top step reached only +0.9 dBm at
       slow_hot, before the P1dB row was met; README section 3 gives each
       step's power and code.
     - macro prints each step's output power and FLAG
   * - DR9
     - Three of four samples leave a two-two split.
     - minor
     - An odd count of samples a tap, so no tie, and 00 only for an
       inconsistent pair. Five samples and 15 TCLK a reading first, now
       three samples with two of three deciding and 11 TCLK a reading
       (design note 27).
     - logic bench cases for splits and an inconsistent pair
   * - DR10
     - One sink shared by the driven HBT and its twin makes DET_P and DET_N
       one node.
     - minor
     - Each side has its own matched sink.
     - detector
   * - DR11
     - With IREF before VDD, the bench source drives a gate to 10 V.
     - minor
     - The NMOS diode at IREF holds the pin at one Vgs with or without VDD.
     - startup with IREF first (startup_gate_stress)
   * - DR12
     - Self-heating adds 4 to 6 mA at full drive, which a cold reading misses.
     - minor
     - The supply power is read 30 ns into the top step, about five and a
       half thermal time constants, with its remaining drift as a row.
     - macro (supply_power, supply_settled)
   * - DR13
     - The collector tank shows 35 ohm at 121 GHz, four times the fundamental
       load.
     - minor
     - A series trap from the output collector to ground resonates at
       121 GHz (xct in ``cells/output.spice``, xlt in
       ``cells/amplifier.spice``); DR21 records its resizing.
     - compression (vce_peak), whose transient holds the harmonics
   * - R1
     - A level accepted once its output moves under 0.05 dB between two
       100-cycle windows can still have most of its thermal drift to come,
       and the supply current was not checked.
     - serious
     - The change between the last two windows is extrapolated over the
       slowest npn13G2 thermal time constant of the kit's model card (5.4 ns
       for Nx = 10), for output power and for VCC current; the same holds for
       the supply power of the macro's top step.
     - compression (compression_settled_pout, compression_settled_icc),
       macro (supply_settled)
   * - R2
     - One iq_ratio over the whole VCC current passes with the driver off
       (ratio 0.63) or the output stage at 2.2 times its current (1.76).
     - serious
     - Each stage's collector current is taken apart in each power-up order
       and divided by its own design value (DRIVER_MA and OUTPUT_MA in
       ``benches/startup_post.py``); the figure is the ratio farthest from 1
       on a logarithmic scale.
     - startup (bias_startup)
   * - DR14
     - The output collector saw about 5 ohm real, so +3 dBm needed 23 mA of
       fundamental at slow_hot, where the class-AB rise through a
       beta-dependent ballast stopped at 17 mA: P1dB -0.4 dBm, PAE 2.8 %,
       57.1 mW at typical full drive and 8 dB of P1dB spread over corners.
     - serious
     - The output network presents about 19 ohm in parallel form at the
       collector, every coil's cold end returns through a direct MIM so
       that the damping resistors carry no RF current (network loss 1.1 dB
       in place of 2.8 dB), the driver works into about 40 ohm with a
       series R-L-C damper near 50 GHz, and the output collector is fed
       through an rppd (xrf in ``cells/output.spice``, design note 15).
     - compression (p1db, pae, vce_peak) at every corner, macro
       (supply_power)
   * - DR15
     - A 1 ps maximum step read the transient small-signal gain 0.2 dB
       under the .sp gain while compressed levels read only 0.02 to 0.05 dB
       low, so P1dB read 0.4 to 0.5 dB high.
     - serious
     - P1dB is referred to the AC gain at 60.5 GHz of the same deck, and a
       project row holds the transient gain at a level 20 dB under the
       input P1dB within 0.3 dB of it.
     - compression (project row on the transient gain)
   * - DR16
     - Linear interpolation on 2 dB steps read a Rapp p = 2 amplifier
       0.14 dB low, and a crossing taken one level late passed the own
       tests.
     - serious
     - 1 dB steps over the 4 dB around P1dB, with unit tests for a late
       crossing and for a Rapp amplifier whose P1dB lies between levels.
     - tests of measure/compression.py
   * - DR17
     - The detector rows drove RFOUT from a 50 ohm sine, so the PA's
       harmonics and output impedance never reached the detector.
     - serious
     - The compression sweep reads DET_P - DET_N through the typical table
       at every level whose output lies in -5 to +3 dBm; the block bench
       stays for the mismatch rows and says so.
     - compression (project row on the detector error)
   * - DR18
     - Both threshold taps were fractions of VDD - DET_N, so the window
       edges moved 1.5 dB with VDD at tt.
     - serious
     - The string current is set by a zero-tempco sum of a Vbe and a PTAT
       term across an rppd matched to the string.
     - detector (window edge rows at every corner, in every mismatch
       sample, and at tt with VDD at 1.08 and 1.32 V)
   * - DR19
     - The macro bench typed in each corner's gain and the full drive, so
       stale values slid steps into the grace bands.
     - minor
     - One include holds them with the run that set each, and a project
       row holds the two lower steps within 1 dB of their aims.
     - macro (project row on the step offsets)
   * - DR20
     - The committed detector table was never remade.
     - minor
     - A [[rebuilt]] entry remakes and compares it.
     - signoff rebuilt
   * - DR21
     - The 48 fF trap with 30 pH resonated near 133 GHz and nothing printed
       the collector impedance at the second harmonic.
     - minor
     - The trap is resized to resonate at 121 GHz (xct in
       ``cells/output.spice``, xlt in ``cells/amplifier.spice``), and a
       project row holds the collector impedance at 121 GHz at or below that
       at 60.5 GHz.
     - sparams (project row on the impedance ratio)
   * - DR22
     - startup_gate_stress probed four bias nodes but claimed every
       sg13_lv gate.
     - minor
     - The start-up bench probes the gate-source and gate-drain voltage of
       every sg13_lv device in both power-up orders.
     - startup (startup_gate_stress)
   * - DR23
     - The bias generator, comparator, threshold string and the driver's
       input match carried no wire-load estimates.
     - minor
     - The driver, output stage and bias generator are drawn and simulated
       from their extracted netlists, the wires from the core's ports to
       the coils keep their estimates in the RF chain, and the detector and
       threshold string and comparator carry estimates on their nets
       longer than about 20 um.
     - every bench of the models configuration
   * - DR24
     - One whole run summed about 590 CPU minutes, about 5 hours on a
       two-core machine.
     - serious
     - Solver settings chosen by a run against the stricter ones, shorter
       macro readings, fewer detector and compression levels, and the bias
       generator drawn in fewer, taller fingers, which the extraction
       reports as fewer devices; no row, corner or sample is dropped. Still
       over the budget, in signoff/pending.
     - CPU minutes in the README's results
   * - DR25
     - Documents drifted from the cells, and the results table lacked the
       stretch, logic, settling and co-simulation rows.
     - minor
     - Notes and pending reasons point at the cell or the run, and the
       README table lists every row with its mark and the run's verdict.
     - README from doc/results.py
   * - DR26
     - measure/waveform.py imported scipy, which requirements.txt did not
       list.
     - minor
     - requirements.txt lists scipy.
     - .ci/run on a fresh clone
   * - DR27
     - The layout script joins every pin through a 0.28 um Metal2 stub to a
       0.8 um Metal3 track. The driver's twelve emitters leave through one
       such stub at 8 to 11 mA, and the output feed's stub and its
       0.8 x 69 um track carry 19 mA at idle and 28 mA at P1dB at
       fast_cold. The process specification (section 2.15) allows 0.6 mA on
       Metal2 under 0.3 um and 2 mA/um above it for 11 years at 105 C, so
       these routes run 15 to 45 times over.
     - serious
     - Open. The core is to be redrawn as an RF layout, with ground planes,
       emitters strapped along their length, wide and short collector, base
       and feed straps on via arrays, and every route sized for its largest
       current. The layout script is to print the worst ratio of a route's
       current to its limit, held at 1 or below.
     - open; a project row on that ratio for each drawn cell
   * - DR28
     - Extraction gives capacitance only, and the routes are long and
       narrow. The driver's ground is one 0.8 x 282 um Metal3 track (about
       31 ohm from end to end), the output stage's one of 0.8 x 207 um. The
       stubs and the output's tracks alone (driver emitter 2.2 ohm and
       8 pH, output feed 9.1 ohm and 68 pH, output collector and base
       1.5 ohm and 14 pH each, ground ideal at the tracks), added to the
       extracted S-parameter deck, moved the least gain at slow_hot from
       12.18 to 6.39 dB and S11 from -18.7 to -7.94 dB. The driver's stub
       alone gave 8.72 dB.
     - serious
     - Open. The routes are to be drawn wide and short (DR27), and every
       route that carries RF or stage current is to get a resistance and
       inductance estimated from its drawn geometry, in a generated include
       at the level above that the rebuilt check compares.
     - open; every bench, once the include is in place
   * - DR29
     - ngspice takes a node named gnd for node 0, so the macro's GND is the
       bench ground in every bench and no return impedance can show. With
       the ground renamed and one inductance shared by both RF references,
       the S-parameter deck at fast_cold read K 1.55 at 1 pH, 0.92 at 2 pH,
       -0.21 at 5 pH and -0.67 at 10 pH (S11 +8.3 dB). With each reference
       on the macro's ground and only the supplies' return shared, 10 to
       100 pH left K at 1.67. Two ground planes, with the source and load
       returned to the bench ground through their pad grounds, read K 0.49
       (10 pH pads, 30 pH between the planes), 1.28 (5 and 5 pH) and 1.36
       (4 and 4 pH).
     - serious
     - Open. The ground is to be a net of its own name in every cell, each
       RF stage on its own plane and port, RFIN referred to the driver's
       plane and RFOUT to the output stage's, and every bench is to carry a
       ground model from the floorplan. A project row is to hold K and
       \|Delta\| with every inductance of that model doubled, and the
       datasheet is to give the largest shared inductance that keeps K
       above 1.
     - open; sparams, with a project row on the doubled ground model
   * - DR30
     - At full drive (3 dB above the typical input P1dB, as
       ``benches/macro_drive.inc`` sets it), at fast_cold with VCC at
       1.32 V, the output HBT peaked at 1.84 V and the driver at 1.75 V,
       with Pout 8.1 dBm and 56.7 mA, and the output HBT at 1.71 V into
       100 ohm. The 1.6 V row is judged at the P1dB drive only, while the
       gain runs from 12.2 dB at slow_hot to 21.7 dB at fast_cold.
     - serious
     - Open. The datasheet is to give absolute maximum ratings, the largest
       available input at which every HBT stays under 1.6 V with VCC at
       1.32 V, at each corner. Because fast_cold reaches 1.6 V below the
       drive at which slow_hot shows its P1dB, the rating rests on a
       narrower gain spread or on a run of base current under avalanche.
       The bench's full drive is to lie within the rating, with the Vce of
       both stages printed there.
     - open; macro or compression (printed Vce at full drive), datasheet
   * - DR31
     - CI refits the model's parameters but never compares them with the
       committed parameter files that the long sweeps read, and
       ``measure/model_fit.py`` had changed since those files were made.
     - serious
     - The committed parameter files are named in a rebuilt entry, so
       signoff compares them with the files that the model bench writes.
     - signoff rebuilt
   * - DR32
     - The circuit fault meant to move a model figure (the detector tap
       drawn at the trap capacitor's size) is judged on a transistor row,
       window_edges, and no row bounds a figure of the model bench.
     - minor
     - A project row bounds a model-bench figure of the detector law, its
       fit or the model's window edges, and the fault is judged on it.
     - model (project row), faults
   * - DR33
     - One whole run summed 266 CPU minutes against 200 (DR24 still open).
       The co-simulated logic costs about 4 % of the macro bench, and the
       analog netlist about 0.9 ms per Newton iteration with 87 sg13_lv
       devices, 34 of them fingers of the extracted bias generator.
     - serious
     - Fewer simulated nanoseconds: the macro bench reads back to back
       with TEST_EN held high and three samples a tap (38 ns in place of
       69), the detector levels are held until their reading settles, and
       the compression bench settles only the levels that bracket P1dB.
       The macro and compression benches bound their step and run at a
       reltol of 3e-4. Fewer devices are not to be had: the kit's PMOS
       model loses current in fingers wider than about 20 um, so the
       mirror keeps its 19 um fingers. No row, corner or sample is dropped
       (design note 28).
     - CPU minutes in the README's results
   * - DR34
     - At fast_cold the output power falls past its peak (9.0 to 8.4 dBm
       for 1 dB more drive) while the model stays flat, because its sweeps
       extrapolate above the highest drive of the block runs (about -5 dBm
       in at tt).
     - minor
     - The block runs reach full drive, and the model bench compares the
       model's output power at full drive with that of the transistors.
     - model (printed figure)
   * - DR35
     - The coil model's parallel resistance gives a Q of 15 at 60.5 GHz
       only, 30 at 30 GHz and 7.5 at 121 GHz, and its wire resistance is
       the DC value.
     - minor
     - Open. The model stays as the specification sets it, at the carrier.
       One S-parameter run with the coils' parallel resistance doubled
       above the band is to be recorded, to show that the K margin near
       121 GHz does not rest on the extra loss.
     - open; a recorded sparams run
   * - DR36
     - The records had drifted. The review table, the design notes and the
       cells disagreed on the output collector feed, the harmonic trap, the
       stages' design currents, the driver's base resistor and the P1dB
       margin at slow_hot. ``.ci/run``, the Makefile and the datasheet's
       tables named paths of one machine, ``make crossings`` exited 0 after
       a failed run, the claim of crossed corners covered three benches of
       seven, test inputs opened with how they were made, and
       ``doc/results.py`` decided the stretch marks itself.
     - minor
     - Each size is given in its cell alone, and the review table, the
       design notes and the open items point at the cell or the run.
       PYTHON_EXE and FLOW_HOME come from the environment, with an error
       when either is unset, and the results generator names its folders
       relative to the project. ``make crossings`` writes its record and
       then fails when a run failed, the comparator, startup and biasloop
       benches are crossed too, and design note 19 names the benches that
       were crossed. Test inputs open with "Test input", and every mark of
       the results tables comes from signoff's report.
     - README, datasheet, ``doc/crossings.txt``, tests of
       ``doc/results.py`` and ``benches/crossings_record.py``
   * - DR37
     - rf_off_current fails at 105 C with typical transistors, and a 10 ns
       supply ramp fails startup_gate_stress, while the documents claimed
       every limit everywhere.
     - minor
     - README and datasheet name both exceptions and the 10 us ramp.
     - startup, ``signoff/pending``
   * - DR38
     - At fast_cold and full drive the output stage divided the carrier,
       its half 12.6 dB under it at RFOUT, while only small-signal
       stability was judged.
     - serious
     - Interstage return damped by 10 ohm (design note 29).
     - macro (half_carrier)
