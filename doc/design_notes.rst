====================
caepa60 design notes
====================

Each design failure met while building caepa60 is kept here with its cause
and its fix, in the order it was met. A size or figure in a note is that of
its own time and run. The present sizes are those of the cells, and the
present figures those of the run in README section 3.

1. Low-frequency instability of the first RF chain
===================================================

The first chain, with plain 2 pF returns under the two shunt coils and no
base resistors, had a Rollett K of -6.5 at 18 GHz. The shunt coils resonate
with their return capacitors well below the band, where the HBTs have far
more gain than at 60 GHz. An rppd now damps each return (xrret in
``cells/driver.spice`` and ``cells/output.spice``), the supply feeds have
series rppd and damped decoupling, and each driver device has a series base
resistor bypassed by a MIM (xrs1, xcs1 and their twins in
``cells/driver.spice``), so that the resistor acts below the band and costs
little gain inside it.

2. Reference collector near saturation
======================================

With a 20 um helper follower the reference collector sat at 0.27 V at
typical, because the follower's Vgs took most of the bias line voltage. The
helper PMOS was widened to 80 um at minimum length, which put the collector
near 0.4 V. Its present size is that of xmho and xmhd in
``cells/bias.spice``.

3. Starved PMOS mirror at slow_hot
==================================

With a 5 um PMOS unit at 100 uA, the mirror diode needed 0.97 V of Vgs at
slow_hot, left the six-fold copy too little drain voltage and gave the
references 345 uA in place of 600 uA, so both stages idled at 0.61 of their
design current. The unit was made 20 um (four fingers of 5 um), with every
copy made of the same finger. Section 22 has its present drawing.

4. Gain below 10 dB at slow_hot
===============================

With 0.6 mA per emitter in both stages the least gain from 59 to 62 GHz
was 9.2 dB at slow_hot, while fast_cold had 19 dB and a K of only 1.28. The
gain fell by 0.45 dB/GHz through the band because the 12.5 ohm driver base
resistors and the device input capacitance made a pole near the band.
Raising the density alone bought 0.9 dB and cost the fast_cold match. The
base resistors were then bypassed above the band, the driver set to
0.8 mA per emitter and the output stage to 0.7 mA per emitter, and the
matching tuned at all four corners at once. The mirror ratios of
``cells/bias.spice`` set the present currents. A temperature-compensating
sink at the RF bases was tried and dropped, because the self-heating of the
RF devices and the unequal ballast drops outweighed it.

5. Helper loop margin at fast_cold
==================================

After the density change the driver helper loop had 40 degrees of phase
margin at fast_cold, where the follower and the reference are fastest. The
compensation capacitor at each reference collector went from 2 pF to 4 pF,
which gives at least 53 degrees at every corner.

6. Settle cycles eaten by the synchroniser
==========================================

Counting the two settle cycles from where the samples reach the tally left
the comparator one TCLK cycle after a tap switch, less than its 3 ns delay
at 500 MHz. The tap now switches three phases before its first counted
sample, so the comparator settles for two whole cycles on each tap.

7. B-source probes on a net that moved
======================================

After the RF chain became its own level, the compression bench's Vce probe
still named the old collector net. ngspice made a new floating net for it,
and the transient operating point failed. Every probe now names the net
under the amplifier instance (``xdut.xamp``), and a bench that fails its
operating point fails its run.

8. Output P1dB and PAE at slow_hot
==================================

At slow_hot (1.08 V, 105 C, wcs) the output stage compresses early and
softly: the output P1dB was 0.4 dBm and the PAE at P1dB 3.5 %, against
4.3 dBm and 6.0 % at typical, in single-corner runs of the compression bench
before the last coil tuning (note 11) and with 10 ns holds. The whole run
of commit d538cc9 reads -0.4 dBm and 2.8 % at slow_hot, 1.5 dBm and 4.1 % at
slow_cold, and 3.5 dBm and 5.0 % at typical. The interstage swing stays linear, the bias line stays
at 0.835 V and the collector keeps 0.8 V of Vce, so neither the driver, the
bias nor the headroom sets the limit. The stage's DC current rises only
from 13 to 18 mA, so it runs out of current before its fundamental reaches
the 27 mA that 3 dBm needs into 7 ohm. Three changes were simulated at
slow_hot: 30 emitters in place of 20 (1.1 to 1.3 dBm), a 150 ohm ballast
in place of 500 ohm (1.2 dBm), and no collector feed resistor (0.6 dBm).
None reaches 3 dBm, and the first two raise the full-drive power at
typical, which already exceeded 50 mW. The row was left open with its best
figure at that point, and was met later on the 19 ohm load line of
section 15.

9. Comparison floor of the co-simulation proof deck
===================================================

The proof deck marked a failed FLAG measurement with -1 and tested for a
value below zero, so a low FLAG pin that settled at -19 nV read as a failed
measurement at slow_cold. The test is now against -0.5 V.

10. Co-simulated logic hung after a reset
=========================================

The macro bench first ran an AC analysis for the small-signal gain, then set
the drive steps with alterparam and a reset. The reset starts a second
Icarus instance of the test logic in the same ngspice process, and in two of
seven mismatch samples both threads of ngspice's Icarus shim then waited on
each other forever, with one second of CPU time spent. The bench now alters
the drive PWL in place and never resets, and those samples run.

11. Detector tap and stability at fast_cold
===========================================

With the detector's 64 fF tap on RFOUT in place of the first estimate, the
least K at fast_cold fell to 0.89 at 40 GHz. The input and interstage coils
and the driver base resistors were tuned again at all four corners with the
detector in place, which gives a K of 1.16 at fast_cold and costs 0.5 dB of
gain at slow_hot.

12. Simulation time of the large-signal benches
===============================================

With the detector, comparator and threshold string in place, one run of the
compression bench took more than 18 CPU minutes and one macro run more than
20, against 10 for the compression bench with a resistive stand-in for the
detector path. The compression holds were cut from 10 ns to 7 ns and the
macro steps from 42 ns to 36 ns.

The first whole ``signoff run`` took 5031 s in CI on eight cores (commit
2f5ebad). The next, with 38 ns steps, took 6700 s of wall time as
``.ci/run`` on a fresh clone of commit a24b54e, 93 % of the
7200 s that CI allows: each of the ten macro runs (four corners and six
mismatch samples) took 50 to 56 minutes, against 16 to 26 for a compression
run, so the macro runs made two rounds of about 52 minutes on eight cores.
The cause was in the simulator: once a deck holds an XSPICE device, ngspice
lowers the truncation-error factor trtol from 7 to 1 for the whole circuit,
so the macro deck alone ran under a time-step control seven times stricter
than every other bench. The deck now sets ``xtrtol`` to the default of 7,
which halves a macro run (26 minutes at typical) and brought the whole
run on a fresh clone of commit d538cc9 to 4423 s. The gain at the lowest
step then reads 15.86 dB at typical in that run against 16.04 dB under the
stricter control in the run of a24b54e, and the supply power 57.10 mW
against 57.23 mW. The compression
bench, which has always run with trtol at 7, may read its gain low by a
similar amount; that was not measured.

13. Detector path
=================

With equal twin currents the reading drifted about 1 dB from -40 to 105 C,
because of the VT term of the detector law; the twin now runs at four times
the driven current, which adds VT ln 4 and leaves 0.12 dB. Rppd sinks made
the driven current follow DET_P and the supply; weak-inversion NMOS sinks
from one reference replaced them. A 42 fF tap lost 0.3 dB at the slow HBT
corner and is now 64 fF. Single-finger PMOS wider than about 14 um showed
0.66 V of \|Vgs\| at ss and -40 C against 0.43 V, so fingers stay at 10 um or
less. A mirror-loaded comparator input kicked 50 to 80 mV back into the tap,
so the preamp is resistor-loaded and feeds a second PMOS pair.

14. FLAG read before its pin had charged
========================================

The first whole ``signoff run`` (CI on commit 2f5ebad) counted all three drive steps as window
errors at every corner and in every mismatch sample. The codes were right
(01, 10 and 11 at -11, -1.5 and +6 dBm at typical) but the FLAG pins stood at
0.11 V when the bench read them, 0.8 ns after the 17th TCLK edge (a
rerun of the typical corner that saved the pin waveforms). In a transient
of the kit cells alone into 1 pF, with the MOS at ss, -40 C and 1.08 V, a
sg13g2_buf_2 took 3.8 ns to reach 80 % of VDD. The FLAG pins now have sg13g2_buf_8 drivers (1.0 ns), each step
lasted 38 ns, and FLAG was read 2.8 ns after the 17th edge. Section 18
shortened the steps.

The same run put the typical supply power 0.71 % short of settling against
0.5 %: the last of its two 1.65 ns windows held the FLAG pins' charging
current. The supply power is now averaged over two 2 ns windows, one TCLK
cycle and 121 carrier cycles each, that end before FLAG moves.

That run also refused the comparator and co-simulation rows, because their
decks never use the corner's VCC: those blocks run from VDD alone, and the
rows now say so.

15. Output P1dB, PAE and Vce on the 19 ohm load line
====================================================

The first chain worked on about 5 ohm at the output collector and ran out
of current at slow_hot (design note 8). The chain was redrawn for about
19 ohm in parallel form at the collector (``cells/output.spice``,
``cells/amplifier.spice``). Each finding below comes from a transient of the
RF chain with bias generator, detector and test path, 0.5 ps steps with the
trapezoidal rule (the small-signal gain then reads within 0.07 dB of the
AC gain), 4 ns levels and P1dB referred to the AC gain, run at slow_hot
(1.08 V) for P1dB and PAE and at fast_cold with VCC at 1.32 V for the Vce
peak. These runs are design runs outside CI; the rows are judged by the
compression bench.

- Network loss. With the damping resistors in series with each shunt
  coil's return, the output network delivered only 52 % of the collector
  power to the load, because the coil's reactive current flowed through
  2.2 ohm. A direct 2 pF MIM at each cold end, with the damped branch in
  parallel, raised it to 74 %, and a trap of 15 fF with 115 pH in place of
  50 fF with 30 pH to 78 % (1.1 dB). With the core extracted the 15 fF trap
  let the collector impedance at 121 GHz exceed that at 60.5 GHz at the
  slow corners (ratio 1.04 and 1.06), so the trap was resized to 22 fF
  with 79 pH (ratio 0.55 to 0.80 in those runs). The trap is xct in
  ``cells/output.spice`` with xlt in ``cells/amplifier.spice``. Output-stage gain at slow_hot rose by
  about 3.5 dB.
- Stability. The higher-gain output stage showed S22 above 0 dB near
  43 GHz at fast_cold (K 0.28). Le of 8 pH in place of 5 pH and no direct
  return at the interstage coil restored K to 1.5.
- Collector feed. The feed sets both the collector voltage at slow_hot and
  the Vce peak at 1.32 V. At slow_hot the stage compresses softly from the
  base-collector junction at the top of the swing, so P1dB follows the
  collector voltage: 2.58, 2.90, 3.16, 3.56 and 4.01 dBm with 16, 14.3,
  12.5, 10 and 7 ohm. At fast_cold and 1.32 V the Vce peak was 1.57 V with
  14.3 ohm, 1.63 V with 12.5 ohm and 1.67 V with 10 ohm.
- Bias that follows beta. Reference ballasts of 30 kohm against 3 kohm per
  emitter in the RF stages shifted idle current from tt (-5 mA) to
  slow_hot (+4.5 mA) and raised P1dB there to 3.5 dBm, but left fast_cold
  with less current, less feed drop and a Vce peak of 1.68 V. Dropped.
- DC emitter degeneration of 3 ohm, bypassed by 8 pF at 60 GHz, did not
  hold the class-AB rise at fast_cold (20 to 33 mA) and raised the Vce
  peak to 1.83 V. Dropped.
- Driver load. The interstage gave the driver only 15 ohm, so the driver
  needed 9 to 12 mA. A 150 fF series arm with an 80 pH shunt coil gave
  about 40 ohm; with the driver at 7 mA (0.6 mA reference) slow_hot reached
  3.44 dBm and 6.96 % but K fell to 0.75 at fast_cold. A damper of 100 ohm,
  120 pH and 84 fF near 50 GHz and a 55 pH input coil held K at 1.35 and
  S11 under -13 dB and cost about 0.4 dB of P1dB at slow_hot.

On the schematic cells these runs read P1dB 3.02 dBm and PAE 6.25 % at
slow_hot and a Vce peak of 1.58 V at fast_cold and 1.32 V with the feed
then at 13.3 ohm, so P1dB at slow_hot and the Vce peak at fast_cold pull
against each other through the feed by about 0.15 dB per 0.03 V. The feed
is xrf in ``cells/output.spice``. Extraction of the
drawn core added about 30 fF at the driver's base node and cost 1.4 dB of
gain and 11 dB of input match, so the input, driver collector and output
collector coils were tuned again with the core extracted (45, 40 and 50 pH).
The whole run of commit d1b9f2e then read P1dB 3.34 dBm
and PAE 6.62 % at slow_hot, a Vce peak of 1.52 V at fast_cold and 1.32 V,
and 49.2 mW at typical full drive, each within the specification's limit.

16. Thermal coupling of the output reference
============================================

The output reference xqro is drawn beside the output pair so that it
shares their heating. The testbench ``benches/thermal_coupling.sp`` runs the
RF chain (amplifier with its coils, 50 ohm source and load, supplies as in
the fixture) with npn13G2_5t for xq1, xq2 and xqro in copies of the output
and bias cells. The silicon between them is modelled as a mutual thermal
resistance of 1/(2 pi k r), with k = 148 W/(m K) and the emitter spacings
drawn in the core cell (24.7 um to xq1 and 48.0 um to xq2). This gives
43.6 and 22.4 K/W, against 1430 K/W of each output device's own Rth, so
xqro warms by 0.5 to 0.75 K more at idle. Each corner was run without and
with the coupling, at idle and at a drive held 20 ns near the P1dB (about
1 dB of compression), on the schematic cells. The table below gives the
output stage's DC current and the output power (``doc/thermal_coupling.txt``).

=========  ======  ========  =========  =========  ==========
Corner     Drive   Coupling  Idle       At drive   Pout
           (dBm)             (mA)       (mA)       (dBm)
=========  ======  ========  =========  =========  ==========
tt         -11     off       19.24      22.62      5.68
tt         -11     on        19.10      22.53      5.68
slow_hot   -9      off       17.31      18.87      2.84
slow_hot   -9      on        17.24      18.81      2.84
fast_cold  -14     off       22.12      26.97      7.42
fast_cold  -14     on        21.84      26.85      7.41
=========  ======  ========  =========  =========  ==========

The coupling lowers the idle current by 0.4 % at slow_hot and 1.3 % at
fast_cold and moves the output power by 0.01 dB at most. The class-AB
spread (fast_cold over slow_hot) narrows from 1.28 to 1.27 at idle and
stays at 1.43 at the drive. The coupling neither bounds nor worsens the
spread, so the placement of the reference cannot stand in for a larger
ballast. Heating between xq1 and xq2, heat from the driver and the feed
resistor, and the fall of k with temperature were not modelled.

17. Window edges that followed the supply
=========================================

Each threshold tap was a fixed fraction of VDD - DET_N, and DET_N itself
follows VDD, so at tt the low edge moved from -5.6 to -4.1 dBm and the high
edge from +1.5 to +2.9 dBm between VDD of 1.08 and 1.32 V. The string now
hangs from DET_N and carries 20 uA from a current-mode bandgap in the
threshold cell: two PMOS sources feed Vbe/R1 plus VT ln 8/R0 into two
branches, an NMOS-input amplifier holds the branches equal, and a third
source copies the sum into the string. Every resistor is rppd of 1 um
width, so each tap is a ratio of resistors times a sum of near zero
tempco. In operating points of the string alone at tt, the low tap stays
within 0.8 % from -40 to 105 C and within 0.8 % from 1.08 to 1.32 V.

The amplifier's inputs sit at a Vbe, 0.78 V at slow_cold, and at 1.08 V
the current sources need their gates near 0.5 V, so the input pair is
narrow and long. With both HBTs off, both inputs see R1 alone and the loop
holds a dead state. A first start-up sensed the input with an NMOS gate,
which let go at 0.37 V, below the conduction of the HBTs, and after a VDD
ramp of 20 us the reference stayed dead at tt, slow_cold and fast_cold. An
HBT copy of the core's diode now holds the start-up on until the core
conducts. The comparator bench ramps VDD from zero over 20 us and prints
the low tap over its DC value (startup_ratio).

The first sizing spread the taps by 3 % (sigma of 20 operating points
with mismatch at tt), and one of four detector samples put the low edge at
-5.9 dBm. A four times larger input pair and mirror, longer current
sources and eight separate HBTs for the eight-fold device bring it to
1.8 %.

The slow corners read low, so each tap sits about 0.2 dB under the typical
reading of its edge, which centres the edges over the corners. The
remaining travel with VDD, 0.35 dB for the low edge at tt, comes from the
detector itself: its sinks follow VDD while the string's 20 uA no longer
does, so the twin's share of its sink changes with VDD.

18. Simulation time of the detector and macro benches
=====================================================

One whole run must stay under 200 CPU minutes. Each lever below was run
once at tt against the setting it replaces, on a machine loaded by other
runs, so the CPU figures are high and the solver points are the fairer
measure.

The detector bench now covers only the judged -5 to +3 dBm (nine steps,
76 ns) with a 1.5 ps step and a reltol of 1e-3. It took 102 s against 220 s
for a 0.75 ps step and reltol 1e-4 over the same steps, and its readings
moved 1.2 % (about 0.05 dB), which the typical table made with the same
settings takes out.

The macro bench runs TCLK at 1 GHz, so one reading of 17 cycles fits a
step of 23 ns, and the deck simulates 69 ns in place of 114 ns. It took
1288 s of CPU at tt on the schematic against 1979 s, with the same step
outputs, codes and gain, and a supply power 0.3 % lower. A reltol of 1e-3
read the gain 1.1 dB low and, at 1 GHz, stopped on a time step too small,
so the deck keeps 1e-4. With the drawn core extracted, a macro run at
slow_cold took 1977 s. The comparator settles 0.39 ns or more before the
first counted sample of the high tap at each step (tap_settle). The test
logic's flow must close timing at 1 GHz.

The compression bench finds the compression point with a short scan in one
transient and holds only the levels around it, 42 ns in place of 75 ns. A
reltol of 1e-3 moved P1dB by up to 0.3 dB from one step size to the next,
so the deck keeps 1e-4 with the trapezoidal rule at 0.5 ps; gear at 1 ps
read the small-signal gain 0.39 dB low. At tt, on an earlier state of the
RF chain, a run at a quarter of the
step (0.125 ps) read P1dB 0.14 dB higher than the chosen step, so the
chosen step reads P1dB on the safe side by that amount.

19. Crossed corners
===================

The crossed corners of ``benches/crossings.toml`` run tt at 1.08 and 1.32 V
on both supplies, ff transistors at 1.08 V and 105 C, ss transistors at
1.32 V and -40 C, and ss and ff transistors with the passives and HBTs at
the opposite corner. Six benches were crossed, each once at all six
corners with the core extracted: sparams, compression, detector,
comparator, startup and biasloop. The macro, logic_cosim, tempspread and
model benches were not crossed. ``doc/crossings.txt`` holds one section for
each crossed bench with the commit it was made at.

The sparams and compression benches ran again with ``make crossings
CROSSING_BENCHES="sparams compression"`` at commit fee1f46, after the
interstage return changed (section 29), in 1172 s of wall time and 19.8
CPU minutes, and the detector bench ran with ``make crossings`` at commit
148833f. The detector bench drives RFOUT from a 50 ohm stand-in, so the
change of the output stage does not reach it. The table below gives the
figures read from their output; P1dB, PAE and the Vce peak are at each
corner's own supplies, and the Vce peak with VCC at 1.32 V as the vce_peak
row sets it. The detector error is that of the detector bench, and the
edge error is that of its window edges.

==================  =====  =====  ====  ======  =====  ========  =====  =====
Corner              Gain   S11    K     P1dB    PAE    Vce peak  Det.   Edge
                    (dB)   (dB)         (dBm)   (%)    at 1.32   error  error
                                                       V (V)     (dB)   (dB)
==================  =====  =====  ====  ======  =====  ========  =====  =====
tt_low              16.35  -18.4  2.67  5.39    9.95   1.44      0.19   0.06
tt_high             16.98  -19.4  2.62  7.05    10.4   1.44      0.11   0.41
ff_hot_low          17.31  -13.0  2.43  5.71    10.2   1.46      0.25   0.46
ss_cold_high        15.99  -18.3  2.67  6.14    9.13   1.41      0.30   0.02
ss_passives_fast    19.00  -13.5  2.32  7.30    12.1   1.52      0.09   0.35
ff_passives_slow    14.35  -18.4  3.07  5.14    8.22   1.37      0.12   0.14
==================  =====  =====  ====  ======  =====  ========  =====  =====

Every row of these three benches held at all six corners. The least
margins are P1dB at ff_passives_slow (2.14 dB, where the gain is lowest,
14.3 dB) and the Vce peak at ss_passives_fast (0.08 V under 1.6 V, the
highest gain). The stretch P1dB of 6 dBm, which gates nothing, was not
reached at tt_low, ff_hot_low and ff_passives_slow. The detector read
within 0.33 dB through the compression sweep at every corner
(compression_detector).

The comparator, startup and biasloop benches ran with ``make crossings
CROSSING_BENCHES="comparator startup biasloop"`` at commit baaec1b, two
runs at a time (15 minutes of wall time, 18 CPU minutes). The table below
gives the figures of their output.

==================  =======  ======  =======  ======  =======  =======  =========
Corner              Bias     Gate    RF off   Loop    Delay    Range    Threshold
                    startup  stress  current  margin  (ns)     margin   startup
                             (V)     (uA)     (deg)            (mV)
==================  =======  ======  =======  ======  =======  =======  =========
tt_low              1.014    1.08    1.46     56.5    2.32     278      1.00
tt_high             1.140    1.32    1.54     55.3    2.05     200      1.00
ff_hot_low          1.051    1.08    65.4     54.1    2.10     175      1.00
ss_cold_high        1.110    1.32    0.72     57.1    2.19     320      1.00
ss_passives_fast    1.087    1.20    1.11     52.8    2.29     280      1.00
ff_passives_slow    1.074    1.20    4.08     59.3    2.08     128      1.00
==================  =======  ======  =======  ======  =======  =======  =========

One row missed. With IREF at zero at ff_hot_low, the RF stages drew
65.4 uA against the 10 uA of rf_off_current, 18.7 uA in the driver and
46.7 uA in the output stage. The leak has not been traced or mended, and
it stands in ``signoff/pending`` (crossing_rf_off_current). The other rows
held at all six corners, the least margins being the bias loop's phase
margin at ss_passives_fast (7.8 degrees over 45) and the comparator range
at ff_passives_slow (77.5 mV over 50 mV).

20. Checks that the drawn core changed
======================================

Once the bias generator was simulated from its layout, the planted fault
that shrank the driver's mirror device in ``cells/bias.spice`` moved no
figure, so the whole run of commit d1b9f2e reported it as not caught. The
circuit fault is now a slip in the top level's wiring (the driver reference
sensing the output line), which the schematic simulates; a run of the
start-up bench with it applied read bias_startup at 0 to 0.004 at all four
corners.

In the same run the rebuilt check found no detector table, because signoff
compares before its benches run. ``make test`` now makes the table under
``build/`` first.

The output stage's block row read 2.82 dBm at slow_hot while its bench
placed the drawn stage between the schematic driver and bias generator,
because the coils are tuned for the extracted core. With the extracted
neighbours the same sweep reads 3.35 dBm, against 3.34 dBm from the
compression bench of the whole macro.

The macro bench with the core extracted is most of the CPU time of a whole
run. One run of it at tt with the trapezoidal rule in place of gear (same
reltol of 1e-4, xtrtol of 7 and 1 ps maximum step, on a machine loaded by
eight other runs) took 1403 s of CPU against 30 to 50 minutes for the gear
runs of the whole run of d1b9f2e, and read the same codes (01, 10, 11),
a gain 0.14 dB higher (17.32 against 17.18 dB, gear damps the network) and a
supply power 0.1 % higher (49.31 against 49.25 mW). Section 22 (CPU time
of a whole run) takes this further; the deck now runs the trapezoidal rule.

21. Drawing the core
====================

The first draw of the driver and output stage failed LVS, because their
schematics gave several rppd a length of 0.4 um, under the kit's minimum of
0.5 um (Rppd.e), and the PCell drew 0.5 um. Those resistors are now 0.5 um
long with their widths scaled to keep the value. The 3.11 um trap MIM then
failed TM1.a: its TopMetal1 stub stuck out past the small top plate and
left a 1.52 um neck. Stubs now stay inside small top plates.

Once extracted, the RF devices lost their schematic names, so every probe
of a device current (@q...xq1) stopped the compression and start-up
benches. Each stage's DC current is now read in its collector coil, which
lies outside the drawn core. Magic, which signoff runs for the extraction,
stopped on a signal when HOME was unset, so ``.ci/run`` gives it an empty
folder.

The block row of the output stage first read P1dB from a sweep that started
9 dB under the compression point. It now holds a level 25 dB under that
start first and refuses a run whose transient gain there lies more than
0.3 dB from the AC gain (0.04 dB low at tt and slow_hot).

22. CPU time of a whole run
===========================

A whole run summed 587 CPU minutes (the fresh-clone run of d1b9f2e) against
the 200 that let CI land within 120 minutes on two cores. Ten macro runs
took about 45 minutes each, 46 detector runs about 2.4 and eight
compression runs about 11. Each lever below was run against the setting it
replaced at tt, then at the four corners.

Where the time went. A profile of 1 ns of the macro bench at tt put 44 % of
the CPU time in the PSP evaluation of the kit's MOS devices and most of
another 16 % in its calls to the maths library. Of the 183 MOS devices in
that netlist, 124 were the bias generator's: the extraction reports one
device for each gate finger, and the mirror was drawn in 5 um fingers.
The bias generator is now drawn in 19 um fingers, the tallest PMOS finger
whose far end stays within the 20 um latch-up distance (LU.a) of the tie
strip below it, one finger to each mirror unit. The same 3 ns of the macro
at tt took 20.2 s of CPU against 31.8 s, over the same 3057 solver points;
the drawn bias generator shrank from 16395 to 14253 um2, and its rows and
the start-up, bias-loop and S-parameter rows held at all four corners. A
first try at 20 um fingers failed LU.a by 0.6 um and one at 10 um fingers
halved the devices only. With one finger to a unit, each unit's outer
source strip stood 10 nm past the Metal1 of the tie strip below it, and
the strap between them left a 2 nm notch that failed M1.a (4 markers);
the tie strip now runs 0.3 um past the outer strips instead of 0.2 um.
The shorter device row first left the output
reference 88 um from the output pair (emitter centres, against 24.69 um in
the thermal-coupling run of section 16), since the core places the output
stage at the bias generator's right edge and the capacitor row set that
edge. Both rows now end at that edge, so the reference sits 24.69 and
48.04 um from the two output devices again (36.36 um from the pair's
centre, which ``make layout`` prints), with its ballast between them. Each
line's decoupling capacitor sits at the end of the capacitor row that faces
its stage (xcbd towards the driver, xcbo towards the output stage), with
the two helper-loop capacitors between them. The cell grew to 14381 um2
(``signoff run signoff/bias.toml``, which passed DRC, LVS and its rows). A first version with the
capacitors in the old order (f904e6a) stopped one macro mismatch sample on
a time step too small; section 23 has the cause.

The macro bench. Its error control held the step near 0.5 ps (about 2000
solver points per simulated ns) because ngspice cuts trtol from 7 to 1 once
an XSPICE device is in the circuit and the deck set it back to 7 only. With
the trapezoidal rule, steps of at most 1 ps and xtrtol at 20, the step
stays near 1.2 ps: 770 s of CPU a run at the four corners (bias generator
then in 10 um fingers) against 1403 s at tt with xtrtol at 7 and 30 to 50
minutes with gear. The codes were the same at every step and corner, the
gain within 0.06 dB and the supply power within 0.05 % of the run with
xtrtol at 7, and both within 0.1 dB and 0.1 % of the gear run of d1b9f2e
(gear reads the gain lower: it damps the network). xtrtol at 15 read the
same figures within 0.02 dB in 18 % more time. xtrtol at 30, and a reltol of
1e-3 with xtrtol at 7, stopped on a time step too small at every corner,
10.7 ns in at tt and fast_cold and 18.8 ns in at the slow corners, where
the DAC bridge of the test logic begins its first SEL edge; ngspice named a
bias reference transistor, which only carried the last failed iteration.
Maximum steps of 1.5 and 2 ps took as long as 1 ps, since the error
control already sets the step there.

The whole fresh-clone run of 912d675, with xtrtol at 20, summed 245 CPU
minutes (2516 s of wall time on eight cores that one crossed-corner run
shared) and failed twice. Mismatch sample 5 of the macro at tt stopped on
a time step too small at the same SEL edge, 10.74 ns in, with a step of
1.25e-24 s left to take; increasing itl4 or minbreak did not move it, and
xtrtol at 15 passed it. A deck that ran the transient again after such a
stop read the sample, but signoff rightly refuses a run whose log holds a
failed analysis, so the deck now runs xtrtol at 15 throughout. The
detector bench's operating point at slow_hot, mismatch sample 10, ran out
of ngspice's 100 iterations once the comparator carried its wire loads,
and gmin and source stepping then failed; the same deck without those
capacitors converged to the same point. An iteration limit of 400
(itl1, in the configuration's solver options) converges directly, and all
eleven detector runs at slow_hot passed with it. The iteration limit treats
the symptom: the threshold string's current-mode bandgap has a second,
zero-current state, the failed solve reported a singular matrix among its
eight parallel HBTs, and its DC solution stays sensitive to the solver's
path; a reference whose operating point converges without help would be
the deeper fix, and was not tried.

The Makefile's phony target detector-table, which the README lists for
remaking the committed table, had no recipe, so ``make detector-table``
did nothing; it now runs ``benches/detector_table.py`` on the committed
file.

The detector bench. The trapezoidal rule at 3 ps steps took 74 s at tt
against 131 s for gear at 1.5 ps, and read each of the nine levels within
0.8 % of the trapezoidal rule at 1.5 ps. Gear at 1.5 ps read 1.6 % low, as
it damps the carrier, and the trapezoidal rule at 4 ps read the +2 dBm level
7 % low. The committed typical table was remade with the new setting.

The compression bench. It is held by its 0.5 ps maximum step (2000 solver
points per simulated ns, none rejected); a trtol of 15 changed no point. The
step sets P1dB to within 0.14 dB (section 18, Simulation time of the
detector and macro benches), and slow_hot has 0.39 dB of P1dB margin in
the run of README section 3 (3.39 dBm against 3 dBm), so it stays.

The whole fresh-clone run of 4d99479, with xtrtol at 15 and the iteration
limit, passed every run: 259 CPU minutes and 2453 s of wall time on eight
cores, about half of it in the macro bench, a quarter in the compression
bench and a fifth in the detector bench. That is still above the 200
minutes that let CI land on two cores, and stands in ``signoff/pending``.
What is left would come from fewer simulated nanoseconds in the macro
bench (its three readings are set by the test logic's 17 cycles at the
rated 1 GHz TCLK), from fewer kit MOS devices in the detector path, whose
PSP evaluations are most of each solver point, or from a larger
compression step, which the P1dB margin at slow_hot does not
allow.

The whole fresh-clone run of 5d4ad76, with the model bench, the flow and
three planted faults added, passed every configuration in 2539 s of wall
time on eight cores that no other run shared and summed 277 CPU minutes.
By the time of each run folder, the macro bench took 116 of them (ten runs
of about 11.6 minutes, faster than the 12 to 15 of the shared run of
4d99479), the compression bench 61, the detector bench 59, the model bench
13, the comparator bench 11 and the flow 7. The run of 98e556f, with the
model bench's small-signal check added, passed again in 2466 s and 266 CPU
minutes (macro 110, compression 58, detector 56, model 12).

The stops on a time step too small are not a matter of xtrtol alone;
section 23 has their cause.

23. Stops on a time step too small
==================================

Every stop of the macro bench on a time step too small had one cause, found
on mismatch sample 5 at tt of commit 912d675 with xtrtol at 20, which stops
10.74 ns in (a run of about a minute). ngspice failed to converge at the
first step after a breakpoint, at every step size down to its least
(1e-23 s, then 1.25e-24 s left to take), and named the output reference
xqro each time. The breakpoint was the SEL edge of the DAC bridge, 10.7415
ns in. The output reference runs with its collector at its base voltage
less the source-gate voltage of its PMOS helper, 0.34 V at tt against
0.87 V on its base, so its base-collector junction is forward biased by
about 0.53 V. There the kit's VBIC model has its quasi-saturation terms
(rci, qco, gamm) in play.

The runs below each changed one thing in that deck. Each ran to 11 ns.

=======================================================  ============
Change                                                   Result
=======================================================  ============
none                                                     stops
SEL bridge output loaded by 1 Mohm only                  stops
DAC bridge edges of 5 ps or 200 ps                       stops
SEL bridge removed, a plain PWL corner at 10.7415 ns     stops
SEL bridge removed                                       runs
d_cosim delay 150 ps in place of 200 ps                  runs
xqro without self-heating                                stops
xqro on a model copy with rci = 0, qco = 0 or gamm = 0   runs (each)
xmu 0.3, 0.4 or 0.45                                     stops
itl4 200, reltol 3e-4, abstol 1e-10, gmin 1e-11          stops (each)
rshunt 1e12                                              stops
gear, xtrtol 20 or 30                                    runs
=======================================================  ============

So the stop needs no XSPICE device: any breakpoint at an unlucky instant
does it, once the reference sits in quasi-saturation, and the test logic's
edges supply the breakpoints. Which run meets such an instant depends on
the netlist, the mismatch draw and the step control, but a given netlist
and seed always give the same run. Gear at xtrtol 30 passed all seven tt
runs of the netlist of f904e6a but read the macro gain 0.9 dB low (16.36
against 17.26 dB), since it damps the carrier, and gear at xtrtol 7 takes
three to four times the CPU time of the trapezoidal rule.

The lasting fix takes the references out of quasi-saturation. A diagnostic
run put an ideal 0.3 V level shift (15 kohm and a 20 uA sink) between each
reference collector and its helper's gate: the output reference then sat at
a collector-emitter voltage of 0.64 V and the run went through at xtrtol 20,
but the output stage's current fell by 7 % and the driver's by 44 % (the
output at the first drive step by 4.6 dB), the reference ran 2.7 K warmer
on twice the dissipation, and at xtrtol 30 an HBT of the threshold
reference stopped instead. The
stages' currents, and so gain, P1dB and PAE at every corner, depend on the
references' quasi-saturation today, so that fix is a redesign of the bias
generator with every row run again, and it is not made. The whole run of
README section 3 met no such stop, so ``signoff/pending`` holds no item for
it and this analysis is its record. Every change to the macro netlist or bench is
judged by a whole run, which passes or stops the same way each time.

24. Test logic at 1 GHz
=======================

The first pass of the test logic through the stock flow (commit 83b58da)
missed setup by 0.41 ns at the slow corner with the 5 % derate, and 14 of
its 18 endpoints failed. A kit flop spends about 0.58 ns of the 1.0 ns
period in clock-to-output and setup, and the binary phase counter's decode
put four to five gate levels in front of each tally. Synthesis against the
slow Liberty, a tighter ABC target and the slang reader gained 0.13 ns at
most. The logic now counts its phases on a twisted ring of eight flops,
registers each window, the last phase, the tally clear and TAP_SEL from the
next phase, and keeps each tally as a three-bit thermometer whose third bit
is the three-of-five decision. It closes with 0.071 ns of setup slack and
draws 25 flops against 17. A one-hot ring of 30 flops drew 2.26 mW
against 1.79 mW in the flow's power report. The clock tree of
buf_2 leaves skewed the flops by 0.07 ns, so the tree is built of buf_4 and
buf_8. Yosys's default reader stopped at the return of the decode function,
so the flow reads the RTL with slang.

The routed logic takes 0.829 ns from the TCLK pin to TAP_SEL and 0.876 ns
to FLAG at the slow corner, while the co-simulation had modelled 0.2 ns
from TCLK to every output, so the tap_settle row had read the comparator's
settling up to 0.6 ns too early at the slow corners. The co-simulation now
takes 0.9 ns, the SDC's bound for TAP_SEL, at every corner. TAP_SEL now
moves on the edge that takes the last sample of the old tap, two edges
before that sample is counted, which gives the comparator three cycles on
the high tap (two before) and four on the low tap of a following reading.
The macro bench's supply windows moved to 11 to 15 ns after each reading's
start, between SEL's rise and fall.

The test logic's supply had been estimated at 0.25 mW at 1 GHz. The flow's
power report gives 1.8 mW at typical, almost all in the clock tree and
flops. It is drawn in test mode only, so the supply row's figure at full
drive stands for the transmitter, as the README says.

25. Real-number model
=====================

The model's first fits, each stage simulated alone between plain R-C or
R-L stand-ins for its neighbours, put its P1dB 0.2 to 0.6 dB from the
transistors' for three reasons. The
stages couple by about 0.5 % through the shared supply and bias generator,
so the block deck keeps both stages with the bias generator and drives the
output stage in the phase that the driver would give it. A plain R-C or R-L
neighbour puts the harmonics far from where the real one does, so each
neighbour is a lumped network that matches its impedance at 60.5, 121 and
181.5 GHz. The output stage's input impedance moves under drive and the
driver's output follows it, which the model carries as the interstage law
with lmax, vl and n. With these the model's P1dB lies 0.06 to 0.12 dB from
the transistors' at the four corners.

The first version of the detector fault drew the tap at 16 fF. The high
window edge then moved to +6.98 dBm, past the detector post's reach of
3 dB, and the post stopped instead of reading a failure. The planted slip
draws the tap at the harmonic trap capacitor's size (22 fF against
64 fF), a slip between two instances of the same name. It was judged on
the transistor row window_edges, which failed with 2.7 to 3.6 dB at all
four corners, while no row bounded a figure of the model bench. The model
bench printed the model's window edges, the output powers at which the
written detector law crosses each written tap, and the model_window_edges
row holds the farther edge within 2 dB of -5 and +2 dBm. The fault is
judged on that row. Since a fault reruns its row's bench at every corner,
that would have cost four model benches, about 13 CPU minutes, so the
edges now come from a bench of their own, model_detector (``benches/model.py
--detector``), which runs only the detector deck and its fit, 0.6 to 0.7
CPU minutes a corner, and writes the law's values rounded as the model's
parameter file rounds them. At tt it read the same edges as the model
bench (-5.24 and +1.83 dBm), and on a copy with the patch applied it read
3.60 dB at slow_hot. The table below gives c_det and the edge error from
the model bench in ``make model-params`` at f9384c7, and with the fault
from ``signoff sim signoff/caepa60.toml model --samples 0 -j 2 --corner
tt,slow_hot,slow_cold,fast_cold`` on a copy of 22307ed with the patch
applied. The row fails at every corner with the fault.

=========  ======  ===========  ======  ===========
Corner     Clean                Fault
---------  -------------------  -------------------
\          c_det   Error (dB)   c_det   Error (dB)
=========  ======  ===========  ======  ===========
tt         0.7126  0.24         0.4834  3.09
slow_hot   0.7060  0.32         0.4708  3.60
slow_cold  0.7158  0.11         0.4890  3.33
fast_cold  0.7215  0.47         0.4969  2.75
=========  ======  ===========  ======  ===========

The committed parameter files under ``model/params``, which the committed
sweeps and the datasheet's model curves use, are remade by ``make
model-params``. They were not compared with the parameters that CI fits,
and the fits changed after they were made. Each file is now named in a
rebuilt entry, so CI fails when they differ. A first version compared it
with the file that the model bench writes in the sign-off run itself, but
signoff's rebuilt check runs before the benches, and the whole run of
36c0dc5 stopped on a missing file (the detector table, moved the same way,
showed it first). The block runs and fits are now a bench of their own,
model_params (``benches/model.py --params``), which ``make test`` runs at
the four corners ahead of sign-off (``make model-params-built``), and the
model bench checks the committed parameters of its corner against the
transistors. That costs no more CPU than before, since the model bench no
longer fits: 8.5 CPU minutes for the four fits and about 1.3 a corner for
the check. For that the
fits must give the same file from run to run and from machine to
machine, although ngspice's results can differ in the last bits between
CPUs. Every fit starts from fixed points and converges to a relative
tolerance of 1e-14, and the parameters, the neighbour networks and the
output stage's EMF are written to four significant digits. The bench reads
the parameter file back, so the model in Icarus and the bench's figures
use the written values. Five digits were tried first. A refit of one run's
data at tt and fast_cold, every value nudged by 1e-9 of itself, then moved
the load shift's n at tt and the driver's a at fast_cold across a rounding
boundary, because the driver compresses by only a few tenths of a dB in
its block run and its a is weakly held. A unit test
(``tests/test_measure_model_fit.py``) fits laws with a ripple, and the
same data nudged by 1e-9, and asks for equal files and for each value to
move by under a hundredth of its last written digit. It fails with the
former tolerance of 1e-8 or with eight digits. The files of ``make
model-params`` at f9384c7 and those of a second run of the bench at every
corner at 22307ed are byte-identical, and ``make model-params`` at a968da6
wrote the same values. No second machine was tried.

The block runs ended at 12 dBm of linear output, which at fast_cold is
-10.1 dBm available against a full drive of -7.3 dBm, so the power sweep
extrapolated the fitted laws there. The levels now go on in 1 dB steps
until the highest reaches full drive, three more at fast_cold, and the
transistor reference holds a last level at full drive. In ``make
model-params`` at f9384c7 the model's output power at full drive lay
within 0.03 dB of the transistors' at tt, slow_hot and slow_cold. At
fast_cold it read 9.57 dBm against 8.05 dBm, because there the output
stage divided the carrier. The half carrier at RFOUT read 12.3 dB under
the carrier at full drive (under 60 dB at the other corners), and no row
bounded it. An AM-AM law cannot follow a divided carrier, so the law was
left unchanged, and section 29 has the division's cause and fix. Full
drive is read from ``benches/macro_drive.inc``, the macro bench's own
setting.

On the copy with the detector fault the first reference level at
slow_hot ended with 0.052 dB still to drift against 0.05 dB, and the bench
stopped without a figure. A reference level that still drifts by more than
0.04 dB is now held one window of 60 cycles longer, up to six windows, and
the script judges the drift as before. At fast_cold the full-drive level
was then held two windows longer, while the division set in.

The detector levels were held 10 ns and then 6 ns each, and their
reading carried to its settled value from three windows. The same deck
with every level held 20 ns showed that the 6 ns holds left the settled
readings at slow_hot up to 0.7 % low, while at fast_cold the readings had
settled after about 5 windows. Each level is now held until two settled
estimates one window apart agree within 0.3 %, after at least 5 windows
(8 for the first, which charges the DET pins from rest) and at most 20.
At slow_cold with the fault the top level's reading wanders by about
1.5 % peak to peak, and that level was held 16 windows. The table below gives the
model bench's CPU minutes before (d04435a) and after (22307ed), each pair
run side by side at one corner, ``signoff sim signoff/caepa60.toml model
--corner CORNER --samples 0``, so that both saw the same load. The
detector deck saves 0.12 minutes over the four corners, and the full-drive
level costs the chain deck 1.9 minutes. The detector tap fault reruns the
model_detector bench at every corner in place of the detector bench,
about the same time.

=========  ======  ======  ========  ========  =====  =====  ======  ======
Corner     Blocks          Detector            Chain         Total
---------  --------------  ------------------  ------------  --------------
\          Before  After   Before    After     Bef.   After  Before  After
=========  ======  ======  ========  ========  =====  =====  ======  ======
tt         1.06    1.02    0.73      0.70      0.75   1.16   2.63    2.98
slow_hot   1.12    1.07    0.80      0.87      0.61   0.91   2.65    2.96
slow_cold  1.11    1.14    0.87      0.89      0.74   1.05   2.83    3.21
fast_cold  0.89    1.10    0.78      0.61      0.93   1.78   2.68    3.62
=========  ======  ======  ========  ========  =====  =====  ======  ======

The first model bench took its transistor reference from held levels
alone, with no small-signal level, so a broken step or network in that
deck would not have shown. The reference deck now starts with a 1 ns level
25 dB under the aim and refuses a transient gain more than 0.3 dB from the
AC gain of the same deck (0.09 dB low at tt and slow_hot).

26. A user's first run
======================

``make sim`` ran the macro bench for about 25 minutes with no sign of
progress, printed the deck's internal measures beside the figures and
ended in a make error when a row was missed, though the simulation had
run. ``signoff sim`` exits with 1 both for a missed row and for a failed
simulation, and prints its run lines only when it exits, since its output
is not a terminal. ``make sim`` and ``make quick`` now keep signoff's output
in a log, print signoff's own table, and fail only for a run that left its
rows not measured. A first version of the progress line looked for
finished runs in signoff's output and so never saw one; it now reads the
run folders and the running ngspice processes.

27. Three samples a tap
=======================

The whole run of 98e556f summed 266 CPU minutes, and the aim for a whole
run is 180. Its largest share, 110 minutes, went to ten runs of the macro
bench, which simulates the whole macro at transistor level with the test
logic co-simulated through three window readings at 1 GHz TCLK and costs
about 9 s of CPU for each simulated ns. A reading took 15 TCLK cycles (17
for the first after TEST_EN rises), five comparator samples on each tap
with three of five deciding. A production tester spends microseconds on a
reading, so 11 or 15 ns make no difference to it. The samples of a steady
level split only when its reading lies within the comparator's noise of a
tap, close enough to a window edge to read either way under the 2 dB that
the window_edges row allows, so a majority of three decides as well as one
of five wherever a code is judged. While the detector settles after a step,
the middle sample decides, and the macro bench gives each level 8.75 ns
before the first sample that must see it (section 28), against 2.8 ns for
the step from -11 to -1.5 dBm to cross the low tap at slow_hot.

The logic now takes three samples on each tap and two of three decide. A
reading takes 11 cycles and the first after TEST_EN rises 13, so three
readings take 12 ns less than with five samples. The phase counter is a
twisted ring of six flops that counts 11 phases, and each tally is a
two-bit thermometer whose second bit is the decision. The phases of a
reading are given below. Phase 0 is the all-zero reset code in the first
reading and the code 100000 in every later one.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Phases
     - Event
   * - 0 to 2
     - low-tap sample taken at the end of each
   * - 1
     - tallies cleared
   * - 2 to 4
     - low tally counts the sample of two phases before
   * - 3 to 7
     - TAP_SEL high
   * - 5 to 7
     - high-tap sample taken at the end of each
   * - 7 to 9
     - high tally counts the sample of two phases before
   * - 10
     - FLAG loaded at its end

The flow's figures before and after the change are given below: ``make
flow`` at d04435a, which holds the logic of section 24, and ``signoff sim
signoff/caepa60.toml flow`` at 0fa85fe. The power at typical is read by
``flow/power_typical.tcl`` from each run's final database.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Five samples (d04435a)
     - Three samples (0fa85fe)
   * - Setup slack, slow and fast (ns)
     - 0.071, 0.346
     - 0.082, 0.346
   * - Hold slack, slow and fast (ns)
     - 0.265, 0.112
     - 0.291, 0.123
   * - TCLK pin to TAP_SEL, slow and fast (ns)
     - 0.829, 0.340
     - 0.815, 0.335
   * - TCLK pin to FLAG, slow and fast (ns)
     - 0.876, 0.357
     - 0.869, 0.354
   * - Violations
     - 0
     - 0
   * - Cells and flops
     - 69 and 25
     - 58 and 21
   * - Die (um)
     - 100.31 x 100.31
     - 94.50 x 94.50
   * - Power, slow and fast, flow's report (mW)
     - 1.44, 2.18
     - 1.23, 1.86
   * - Power at typical (mW)
     - 1.79
     - 1.53
   * - Gate-level bench failures and unknown outputs
     - 0 and 0
     - 0 and 0

The co-simulation bench reads 10 between the taps and 11 above both at
tt, slow_hot, slow_cold and fast_cold (``signoff sim signoff/caepa60.toml
logic_cosim --samples 0`` at e7c886c), with the FLAG pins at the rails.
``make model-sweeps`` at 6a813ef remade every sweep under ``doc/model``
byte for byte, since the model's comparator is noiseless and every sample
of a reading agrees. The planted logic fault had let two high samples of
five count as above the high tap. It now lets one of three count, and the
logic bench reads 13 failures with it applied to a copy of 0fa85fe.

28. A whole run under 180 CPU minutes
=====================================

The whole run of 98e556f summed 266 CPU minutes: the macro bench 110 (ten
runs), compression 58 (eight), detector 56 (46), model 12, comparator 11
and the flow 7. CI has 120 minutes and a machine may have two cores, so a
whole run must stay under 180. Each lever below was run once against the
setting it replaced, at tt unless the text says otherwise, on the
eight-core machine while other runs shared it. CPU times taken under
different loads differ by up to a third, so ngspice's own count of Newton
iterations (``rusage all``) is given where two settings are compared.

The macro bench. Its three readings were 23 ns apart, each with a 2 ns
lead and its own TEST_EN pulse, 69 ns in all. TEST_EN now rises once and
stays high, since the test logic reads again at the end of each reading,
and each drive step starts as soon as the samples that it could disturb
are in: the second step once the first reading's low-tap samples are
taken (its rise stays under the high tap), the top step once the second
reading's high-tap samples are taken. Each level then holds 8.75 ns before
the first sample that must see it, against 5.25 ns before, and the bench
simulates 38.1 ns with the readings of section 27 (50.1 ns with five
samples a tap). The error control held the step near 0.72 ps with 1 ps as
its bound and rejected one point in five; with the bound at 0.9 ps it
rejects hardly any at the lower steps, and the old schedule took 395764
iterations in place of 427530, with the gain 0.02 dB and the supply power
0.01 % from the 1 ps run. A reltol of 3e-4 in place of 1e-4 then took
219601 iterations in place of 281685 on the 50 ns schedule. Against a run
at a reltol of 3e-5 (569518 iterations, gain 17.349 dB, supply power
49.163 mW), the reltol of 1e-4 read 17.296 dB and 49.185 mW and 3e-4
17.290 dB and 49.129 mW. With all three, one run took 251, 227, 280 and
342 s at tt, slow_hot, slow_cold and fast_cold on a machine loaded to
about five runs, and read the same codes, the same tap settling within
0.01 ns and the two lower steps within 0.05 dB of the run of 98e556f.

The compression bench. Its settled levels ran from 2.5 dB under the scan's
estimate until 2 dB past the crossing, six levels of 4 ns at tt. The P1dB,
PAE and Vce figures are interpolated between the two levels that bracket
the crossing, 1 dB apart, and the settling rows are judged at those two,
so the levels now run from 1.5 dB under the estimate until the first at or
under the 1 dB line: three levels at tt and slow_hot, where the settled
crossing lay 0.1 dB above the scan's estimate. At tt P1dB read 6.30 dBm in
both, and at slow_hot 3.41 against 3.39 dBm. A placement in between, from
2 dB under the estimate until 1 dB past the crossing, read 6.34 dBm at tt:
where the levels fall moves the interpolated P1dB by a few hundredths of a
dB. A reltol of 3e-4 took 281685 iterations in place of 337564 and read
P1dB 0.002 dB and PAE 0.01 point lower. Steps bounded at 0.7 and 0.8 ps in
place of 0.5 ps saved nothing, because the error control rejected 24865
and 29532 points in place of 10328 near full drive. The scan of 0.6 ns
levels, which only places the settled levels, now climbs in 2 dB steps in
place of 1 dB (four levels in place of eight at tt). The bench simulates
27 to 28 ns at tt and fast_cold against 42 ns, and at tt read P1dB
6.34 dBm in place of 6.30 dBm with its levels placed 0.3 dB higher. One
run took about 240 s at tt against about 414 s.

The detector bench. Its levels were held 12 ns and then 8 ns each, 76 ns
in all, and read over their last 60 cycles. Each level is now held until
its reading settles and carried to its end value from three windows, as
the compression bench does for the DET pins (``benches/detector.sp``).
The holds came to 44 ns at tt, 28 at fast_cold, 45 at slow_cold and 67 at
slow_hot. Against a run with every level held 16 ns (146 ns, 102 s of CPU),
the readings at tt lay within 0.031 dB in 36 s; a looser criterion, the
part still to come under a 25th of the reading in place of a 50th, took
25 s and read up to 0.073 dB low, and was not taken. The typical table was
remade from the new readings (``make detector-table``).

The comparator bench. It stepped away from each tap by 40 mV until a level
failed, then halved four times, 36 transients at tt. It now doubles its
step after each pass and halves until the interval is 2.5 mV, and found
the same edges (833.46 and -49.08 mV at tt) in 28 transients. Each
transient starts from an operating point that needs dynamic gmin stepping,
which a shorter walk also saves.

Before sign-off, ``make test`` ran the detector bench at tt three times
(with VDD at 1.08 and 1.32 V too) to write the table that the rebuilt check
compares. Pointing the check at the table of the sign-off run's own
detector bench failed in the whole run of 36c0dc5, as section 20 had
recorded once before: signoff compares before its benches run. The table
is now made from one run at tt with VDD at its own 1.2 V
(``signoff sim ... --at vdd_aux=1.2``), which leaves out the supply row's
two other runs.

The bias generator drawn in fewer, taller fingers. Extraction gives one
device for each drawn finger, so the bias generator is simulated as 34 MOS
devices where its schematic evaluates 9, and the first 6 ns of the macro
bench at tt took 36.9 s of analysis with the extracted cell against 30.2 s
with the schematic one, over the same 8276 time points. A drawing with the
mirror in 19, 57 and 38 um fingers and the helpers and input devices in
fewer fingers (15 devices, tie columns at both ends of the tall groups for
LU.a, 20584 um2 against 14381) passed DRC, LVS and its own block row, but
every stage current fell to about a quarter. The kit's sg13_lv_pmos model
stops adding current once a finger is wider than about 20 um: at L = 1 um,
0.8 V drain-source and 0.65 V gate-source at tt, one finger carried 18.7,
36.5, 53.8, 62.0, 62.2, 55.4, 37.6 and 28.8 uA at 5, 10, 15, 19, 20, 25, 38
and 57 um, and the other three corners peak at the same width. The 19 um
finger is therefore the widest usable one, the mirror keeps its 22
fingers, and the drawing was not kept. With that trial the least gain read
3.1 to 9.1 dB at the four corners and the start-up ratio 0.15 to 0.26,
while the bias configuration's own row, a ratio of stage current to
reference current, still read 1.07 to 1.23, since both fell together. The
bias configuration now holds each reference's own current against its
share of IREF too (reference_current, 0.89 to 1.03 at the four corners in
``signoff sim signoff/bias.toml block_bias``), which that drawing would
have failed at about 0.22.
Fewer fingers for the input NMOS alone (two devices fewer) moved the
output reference's copy by 0.6 %, and two helper fingers in place of four
moved the output line's pull-up by 3.75 % at slow_hot, so neither was
taken for the few percent that it would save.

The whole fresh-clone run of 352f6b2 passed every configuration in 721 s
of wall time on eight cores that no other run shared, and summed 67.7
CPU minutes. By the time of each run folder, the macro bench took 19.6 of
them, the detector bench 14.9, the compression bench 13.4, the model and
model_detector benches 3.3, the comparator bench 3.1 and the flow 2.7.

29. Divided carrier at fast_cold
================================

At fast_cold and full drive the output stage divided the carrier. The
macro bench, with the half carrier added to its readings, read it at RFOUT
12.6 dB under the carrier at the full-drive step of the core of 886531f
(8.12 dBm out), against 74 dB under at the two lower steps. A design run
of the RF chain and detector alone, held 16 ns at -7.3 dBm available from
the operating point (trapezoidal rule at 0.5 ps, half carrier over the
last 10 ns), read 8.07 dBm out and the half carrier 12.4 dB under the
carrier at RFOUT, 8.8 dB under at the output collector and 4.8 dB under
the base's own carrier at the output base. The division set in within
the first 2 ns and the VCC current rose to 56.3 mA. No row bounded it,
because the stability rows are small-signal and the compression bench
stops near P1dB.

Cause. With the stage biased at fast_cold, the impedance into the output
base shows a parallel resonance at 30.5 GHz with a 37 ohm peak: the
interstage shunt coil and its 2 pF return resonate the devices' input
capacitance at half the carrier, and the return's 3.5 ohm damped it too
little. The pumped output devices then sustain the half carrier.

Fix. The same design run with the return's resistor changed in the
extracted netlist read the half carrier at full drive as below.

==============  ===========  ==================
Return (ohm)    Out (dBm)    Half carrier (dBc)
==============  ===========  ==================
3.5             8.07         -12.4
4.35            9.03         -17.7
5.0             9.74         -84.0
6.7             9.73         -84.9
10              9.71         -84.3
13.3            9.69         -84.2
==============  ===========  ==================

At 3 dB more drive the 6.7 ohm return read -63.7 dBc and the 10 ohm one
-83.4 dBc, and 10 ohm read -72.8 dBc at 6 dB more. The return is now 10
ohm, twice the least that held the division off, drawn as an rppd 20 um
wide in place of 57.5 um. The resonance at the base falls to a broad
20 ohm peak at 29.5 GHz, while the base impedance at 60.5 GHz moves only
from 8.25-j1.66 to 7.86-j1.66 ohm. The loss costs 0.4 dB of gain at each
corner and 0.03 dB of P1dB at slow_hot; K rises at every corner.

With the redrawn core (commit 352f6b2) the gains and the typical input
P1dB in ``benches/macro_drive.inc`` were set again from single-corner runs
of the sparams and compression benches, so full drive is -6.7 dBm
available in place of -7.3. Those runs and the macro bench at the four
corners read:

=========================  =====  ========  =========  =========
Figure                     tt     slow_hot  slow_cold  fast_cold
=========================  =====  ========  =========  =========
Gain, least (dB)           16.69  11.80     15.79      21.29
K, least                   2.64   4.04      2.36       1.82
P1dB (dBm)                 6.32   3.36      4.64       8.32
PAE at P1dB (%)            10.27  6.55      8.99       12.73
Half carrier, macro (dBc)  -69.6  -81.3     -74.8      -69.3
=========================  =====  ========  =========  =========

The supply power at typical full drive rose from 49.2 to 49.80 mW, 0.2 mW
under its limit, because full drive rose by 0.6 dB with the lower gain.
The 16 ns design run on the redrawn core read -84.3 dBc at fast_cold and
full drive, -84.7 dBc 3 dB above it, and -84.7 dBc with ff transistors at
-40 C and 1.08 V. At the crossed corners ss_passives_fast and tt_high,
where the gain is highest at 1.2 V and at 1.32 V, it read -85.5 and
-82.4 dBc at full drive and -84.4 and -81.7 dBc 3 dB above it, and at
fast_cold -86.1 dBc at -8.0 dBm, the drive at which slow_hot reaches its
P1dB. At full drive at fast_cold the model's output power now
lies 0.13 dB from the transistors' (9.67 against 9.79 dBm in the model
bench), where it lay 1.5 dB away while the stage divided.
