=================
caepa60 datasheet
=================

1. Description
==============

caepa60 is a 60 GHz power-amplifier hard macro in IHP SG13G2. It is the
transmitter's last stage in a wearable headset's short-range link, which
sends multi-gigabit on-off-keyed data over about a metre in line of sight.
The macro delivers at least +3 dBm output 1 dB compression point at
60.5 GHz from one 1.2 V rail and is matched to 50 ohm at both RF ports.

Two common-emitter npn13G2 stages amplify the carrier. The driver runs in
class A, and the output stage runs in a light class AB with inductive
emitter degeneration. A beta-helped current mirror with PMOS-follower
helpers biases both stages from the reference current IREF. An HBT
envelope detector and its undriven twin sample RFOUT, and a continuous-time
comparator, an rppd threshold string and a small block of test logic let a
production tester check the output power at DC. With TEST_EN high, FLAG[1:0]
reports whether RFOUT is below, within or above the window of -5 to +2 dBm.

The driver, the output stage and the bias generator are drawn. The coils
are lumped models with a Q of 15 and an estimate of their wire inductance,
and they stay outside the drawn core.

2. Block diagram
================

The diagram shows the signal path and the test path.

::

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

3. Pins
=======

The macro has the pins below. Logic levels are those of the kit's
sg13g2_stdcell cells on VDD.

.. list-table::
   :header-rows: 1
   :widths: 12 9 8 30 41

   * - Pin
     - Direction
     - Domain
     - Level
     - Function
   * - RFIN
     - input
     - VCC
     - RF, 50 ohm, DC blocked inside
     - carrier input
   * - RFOUT
     - output
     - VCC
     - RF into 50 ohm, DC blocked inside
     - amplified carrier
   * - VCC
     - supply
     - VCC
     - 1.08 to 1.32 V
     - collectors of both RF stages
   * - VDD
     - supply
     - VDD
     - 1.08 to 1.32 V
     - bias generator, detector, comparator, threshold string and test logic
   * - GND
     - ground
     - both
     - 0 V
     - common ground and RF reference
   * - IREF
     - input
     - VDD
     - 100 uA into the pin, which sits at one NMOS gate-source voltage
     - bias reference, zero turns the RF stages off
   * - DET_P
     - output
     - VDD
     - DC, read as V(DET_P) - V(DET_N)
     - detector output, load at least 100 kohm and at most 1 pF
   * - DET_N
     - output
     - VDD
     - DC, near 0.1 V
     - undriven detector twin and foot of the threshold string, same load as DET_P
   * - TEST_EN
     - input
     - VDD
     - CMOS, 0 or VDD
     - high runs the window test, low holds the test logic in reset
   * - TCLK
     - input
     - VDD
     - CMOS, 0 or VDD
     - test clock, 1 GHz at most
   * - FLAG[1:0]
     - output
     - VDD
     - CMOS, 0 or VDD, into 1 pF
     - window result, section 7

4. Operating conditions
=======================

Every limit in section 5 holds over the conditions below except
rf_off_current, which holds at the four corners and fails at 105 C. VCC
and VDD may come up in any order, each ramping from zero over 10 us, and
with IREF before or after them. A ramp of 10 ns fails startup_gate_stress.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Corner names
   * - Supply, VCC and VDD
     - 1.08 to 1.32 V, 1.2 V typical
     - tt 1.2 V, slow 1.08 V, fast 1.32 V
   * - Temperature
     - -40 to 105 C, 27 C typical
     - slow_hot 105 C, slow_cold and fast_cold -40 C
   * - Process
     - kit corners tt, ss (wcs) and ff (bcs)
     - tt, slow_hot, slow_cold, fast_cold
   * - Reference current IREF
     - 100 uA, with 100 kohm across the source
     - all
   * - RF source and load
     - 50 ohm at RFIN and RFOUT
     - all
   * - Carrier
     - 59 to 62 GHz, 60.5 GHz for large-signal figures
     - all
   * - Supply feed in the testbenches
     - 0.5 nH and 0.1 ohm in series with each supply
     - all
   * - TCLK and TEST_EN in the testbenches
     - 100 ps edges through 50 ohm
     - all

The corners combine process, supply and temperature as follows: tt is
typical at 1.2 V and 27 C, slow_hot is ss at 1.08 V and 105 C, slow_cold is
ss at 1.08 V and -40 C, and fast_cold is ff at 1.32 V and -40 C. The row
for the output HBT's peak collector-emitter voltage runs at VCC of 1.32 V
at all four corners, and one row of the detector window sweeps VDD alone at
typical.

5. Electrical characteristics
=============================

5.1 Run
-------

The figures of sections 5 to 8 come from the whole sign-off run below. Its
verdicts are those of ``signoff run`` on each configuration in
``signoff/``. A verdict of OPEN means that each row that failed stands in
``signoff/pending`` with its reason.

.. include:: datasheet_results.rst
   :start-after: .. part: run
   :end-before: .. part: rows

5.2 Source of each figure
-------------------------

Each figure is marked with the netlist it was simulated on, read from the
cells that the run's benches simulated.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Meaning
   * - extracted
     - The driver, the output stage and the bias generator are simulated from
       their extracted layouts (wiring capacitance). The detector, comparator,
       threshold string, coils and the kit's logic cells are not drawn, so they
       are always simulated from their schematics.
   * - schematic
     - The bench holds no drawn cell.
   * - RTL (Icarus)
     - The testbench of the test logic in Icarus Verilog.
   * - routed logic (stock flow)
     - The test logic after the stock OpenROAD flow: its timing and violations,
       and the testbench run on its final netlist with the kit's cell models.
   * - model against extracted
     - The real-number model of gain, AM-AM compression and the detector law,
       compared with the RF chain simulated from the extracted core.

The values file of signoff marks all figures of ``signoff/caepa60.toml`` as
schematic, because part of each netlist is a schematic. The Source column
gives the finer mark.

5.3 Specification rows
----------------------

The table lists every row of the specification and of the project at each
corner. A cell holds the worst value at that corner, over mismatch samples
or a supply sweep where the row has them, and a dash marks a corner where
the row is not set. The margin is the distance from the worst value of all
corners to the limit, in the row's unit, and is positive when the row is
met. A row with no figure yet says so in its status.

.. include:: datasheet_results.rst
   :start-after: .. part: rows
   :end-before: .. part: stretch

5.4 Drawn cells
---------------

Each drawn cell is also judged alone in a separate configuration, with
zero DRC errors, an LVS match and one row simulated on its extracted layout.
The table gives those rows.

.. include:: datasheet_results.rst
   :start-after: .. part: blocks
   :end-before: .. part: steps

6. Stretch goals
================

Two goals of the specification are printed and gate nothing. The table
gives them from the same run.

.. include:: datasheet_results.rst
   :start-after: .. part: stretch
   :end-before: .. part: blocks

7. Test mode
============

7.1 Operation
-------------

With TEST_EN low the test logic is held in reset and FLAG reads 00. TEST_EN
may rise or fall at any TCLK phase and never changes the RF path. A fall
resets FLAG to 00 at once, and a rise starts a fresh reading after a
two-flop synchroniser.

Each reading selects the low threshold tap, lets the comparator settle,
and takes three comparator samples. It then does the same on the high tap.
Two of three samples decide each tap. The tap select moves on the TCLK
edge that takes the last sample of the old tap, so the comparator settles
for three cycles on the high tap and four on the low tap of a following
reading (two more after TEST_EN rises). The comparator
enters the logic through a kit buffer and a two-flop synchroniser, and the
tap select reaches the threshold string through kit cells. FLAG holds the
result of the last reading until the next one ends, and readings follow
one another for as long as TEST_EN stays high.

The timing of the test mode is given below. The output delays come from
``signoff sim signoff/caepa60.toml flow`` at commit 0fa85fe.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Parameter
     - Value
   * - TCLK frequency
     - 1 GHz at most
   * - Length of one reading
     - 11 TCLK cycles
   * - First reading after TEST_EN rises
     - 13 TCLK cycles, 2 of them for the synchroniser
   * - Samples on each tap
     - 3, of which 2 decide
   * - Comparator settling before the first sample of a tap
     - 3 TCLK cycles (high tap), 4 (low tap of a following reading)
   * - TCLK to TAP_SEL and to FLAG, routed logic, slow corner
     - 0.815 ns and 0.869 ns
   * - FLAG after TEST_EN falls
     - 00 at once, asynchronous reset

The events of each reading are given below, as rising TCLK edges counted
from the rise of TEST_EN, with the readings numbered n from 0. A sample is
the comparator's level at that edge, and TAP_SEL and FLAG move one output
delay after their edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - First reading (n = 0)
     - Reading n
   * - Low-tap samples
     - edges 3 to 5
     - edges 3 + 11n to 5 + 11n
   * - TAP_SEL rises
     - edge 5
     - edge 5 + 11n
   * - High-tap samples
     - edges 8 to 10
     - edges 8 + 11n to 10 + 11n
   * - TAP_SEL falls
     - edge 10
     - edge 10 + 11n
   * - FLAG loaded
     - edge 13
     - edge 13 + 11n

7.2 FLAG codes
--------------

FLAG[1:0] takes the codes below. The window edges are the specification's
output powers at RFOUT.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - FLAG
     - Taps
     - Meaning
   * - 00
     - no result, or above the high tap and below the low tap
     - TEST_EN low, no reading ended yet, or an inconsistent pair
   * - 01
     - below both taps
     - RFOUT below -5 dBm
   * - 10
     - above the low tap, below the high tap
     - RFOUT within -5 to +2 dBm
   * - 11
     - above both taps
     - RFOUT above +2 dBm

7.3 Readings of the whole macro
-------------------------------

The macro testbench drives three steps at each corner, aimed at -11 and
-1.5 dBm at RFOUT and at full drive, 3 dB above the typical input P1dB, and
reads FLAG at each with TCLK at 1 GHz. The table gives the output power and
the code that the run read at each step.

.. include:: datasheet_results.rst
   :start-after: .. part: steps
   :end-before: .. part: area

The co-simulated test logic draws no supply current in the simulation. The
routed logic draws about 1.5 mW at typical with TCLK at 1 GHz
(``flow/power_typical.tcl`` on the flow of commit 0fa85fe, with the flow's
default activity), which the supply power row does not contain. It runs in test mode only, and in operation TCLK is stopped.

8. Area
=======

The drawn cells and the drawn core have the areas below, from signoff's
layout figures of the run and the outline of the core that the layout
script drew for it. The macro outline is an estimate, because the coils
are not drawn.

.. include:: datasheet_results.rst
   :start-after: .. part: area
   :end-before: .. part: coils

The macro outline is estimated from the spiral inductance of each coil in
``cells/amplifier.spice``. A coil whose inductance is all connecting wire
needs no area beyond the wire that the floorplan already allows for. Each
spiral is taken as one circular turn of 5 um wide TopMetal2, whose
inductance is mu0 R (ln(8R/a) - 2) with an equivalent wire radius a of a
quarter of the width, and is given 20 um of clearance on each side. The
coils are placed in one row along the long side of the core, so the
outline is the wider of the core and the row, and as tall as the core plus
the largest coil footprint. Pads and seal ring are not included. The loop
diameters used are given below.

.. include:: datasheet_results.rst
   :start-after: .. part: coils
   :end-before: .. part: end

The drawn core is shown below, with the driver on the left, the bias
generator in the middle and the output stage on the right.

.. image:: layout_core.png
   :width: 100%

9. Typical performance curves
=============================

The plots below were drawn by ``doc/plots.py --whole`` from the run
folders of the whole run of section 5, with the model's sweeps of section
10. ``make plots`` draws the same plots from fresh ``signoff sim`` runs of
the sparams, detector and compression testbenches at the four corners.
Each plot names the command and the commit that made it in its caption.

The small-signal gain and the input match over frequency are shown below,
with the band of 59 to 62 GHz shaded and the limits drawn across it.

.. image:: plot_sparams.png
   :width: 100%

Output power and power-added efficiency against available input power at
60.5 GHz are shown below. The detector levels and the thermally settled
levels of the compression testbench are drawn, and a cross marks the output
P1dB. The short scan levels and the small-signal level, about 30 dB lower,
are left out. The PAE counts the VCC current of both RF stages. The
model's power sweep of section 10 is drawn as a line on the same axes.

.. image:: plot_compression.png
   :width: 100%

The detector reading V(DET_P) - V(DET_N) against output power at each
corner is shown below, with the window edges of -5 and +2 dBm and the
output power at which each corner's tap voltages cross its reading.

.. image:: plot_detector.png
   :width: 80%

10. Real-number model
=====================

The real-number model ``model/caepa60_model.sv`` runs in Icarus Verilog and
describes the macro by the equations below, with amplitudes in peak volts.
Its parameters come from block runs at each corner, which simulate the
driver and the output stage apart between networks that match their
neighbours' impedances, and the detector alone, on the same netlists as the
other testbenches. Every sign-off run remakes them and holds the committed
parameter files equal to them. The model bench compares the model's output
P1dB with that of the RF chain on transistors, both referred to the AC
gain, which is the model_agreement row of section 5.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Equation
   * - Stage gain
     - \|H(f)\| = g / prod sqrt(1 + q_i^2 (f/f_i - f_i/f)^2), two resonances
       for the driver and one for the output stage
   * - AM-AM
     - x = \|H(f)\| v_in (1 + a v_in), v_out = x / (1 + (x/vsat)^(2p))^(1/(2p))
   * - Interstage
     - v = v_drv 10^(l(v)/20), l(v) = lmax u^n / (1 + u^n), u = v/vl
   * - Supply current
     - i = iq + di u^m / (1 + u^m), u = v_in/vk
   * - Detector
     - reading = r0 + nvt ln I0(c v_out / nvt)
   * - Window
     - the comparator sets CMP from the reading against tap_low or tap_high,
       and the RTL of the test logic gives FLAG

The long sweeps of the model are committed in ``doc/model/`` with the
command that made each (``make model-sweeps``): output power, gain and PAE
from -30 to +5 dBm available input power in 0.25 dB steps at each corner,
gain from 50 to 70 GHz at each corner, and at tt the reading and FLAG from
-10 to +8 dBm output in 0.1 dB steps. The model's power sweep is drawn with
the transistors' levels in section 9. The block runs that the parameters
are fitted to reach at least full drive (-6.7 dBm available input power)
at every corner, and above their highest drive the sweep extrapolates the
fitted laws.

The model holds up to full drive at every corner. The figures come from
the model bench in the run of section 5 (commit 352f6b2), and compare the
model's output power at full drive with that of the RF chain on
transistors.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Corner
     - Model holds up to
     - Model at full drive
     - Transistors
   * - tt
     - full drive, within 0.05 dB
     - 7.88 dBm
     - 7.83 dBm
   * - slow_hot
     - full drive, within 0.01 dB
     - 4.16 dBm
     - 4.16 dBm
   * - slow_cold
     - full drive, within 0.03 dB
     - 6.49 dBm
     - 6.46 dBm
   * - fast_cold
     - full drive, within 0.13 dB
     - 9.67 dBm
     - 9.79 dBm

The model's window edges, where its reading crosses each tap, lie within
0.47 dB of -5 and +2 dBm at the four corners in the same run, which the
model_window_edges row holds within 2 dB.
