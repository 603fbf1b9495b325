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
     - IREF enters an NMOS diode; a 1:6 PMOS mirror feeds 0.6 mA into each
       one-emitter reference (``cells/bias.spice``).
     - startup (bias_startup), macro gain at every corner
   * - DR2
     - A 15 um Le return gives Le above 12 pH and a Vce peak above 1.6 V at
       1.32 V.
     - serious
     - Le is 3 pH of coil plus 5 um of return wire (8 pH), and the output
       collector is fed through 2.5 ohm of rppd.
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
       At slow_hot the top step reaches only +0.9 dBm (run of d538cc9), so
       the code 11 is not judged there until the P1dB row is met.
     - macro prints each step's output power and FLAG
   * - DR9
     - Three of four samples leave a two-two split.
     - minor
     - Five samples a tap, three of five decide, 00 only for an inconsistent
       pair, 15 TCLK a reading.
     - logic bench cases for splits, a tie and an inconsistent pair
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
     - A series trap (50 fF and 30 pH) from the output collector to ground
       resonates at 121 GHz.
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
       and divided by its own design value (9.6 and 14 mA); the figure is the
       ratio farthest from 1 on a logarithmic scale.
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
       through 12.5 ohm of rppd (design note 15).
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
     - A 22 fF trap with 79 pH resonates at 121 GHz, and a project row
       holds the collector impedance at 121 GHz at or below that at
       60.5 GHz.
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
