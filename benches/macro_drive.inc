* ----------------------------------------------------------------------------
* macro_drive.inc  drive levels of the macro bench
* ----------------------------------------------------------------------------
* Every value below is copied from the run named beside it, so after a change
* of the RF chain these lines are set again from new sparams and compression
* runs. The macro bench prints how far each lower step lands from its aim,
* and its step_offset row fails while a gain is stale by more than 1 dB.

* output power aimed at by the two lower steps
.param step1_dbm = -11
.param step2_dbm = -1.5

* least gain from 59 to 62 GHz (sparams.gain_min_db), one run of the sparams
* bench at each corner with the core extracted, 10 ohm interstage return
.param gain_tt        = 16.69
.param gain_slow_hot  = 11.80
.param gain_slow_cold = 15.79
.param gain_fast_cold = 21.29

* full drive, 3 dB above the typical input P1dB (compression.p1db_input_dbm
* at tt), one run of the compression bench at tt with the core extracted
* and the 10 ohm interstage return (P1dB 6.32 dBm on an AC gain of 17.03 dB)
.param p1db_input_tt = -9.7
.param full_dbm      = {p1db_input_tt + 3}

* The deck sees no corner name, so each corner is found by its temperature
* and its VCC (supply). A corner not listed gets a gain of 1000 dB, which
* the post refuses.
.func at_corner(supply, celsius, volts) { abs(temper - celsius) < 0.5 && abs(supply - volts) < 1e-3 }
.func gain_db(supply) { at_corner(supply, 27, 1.2) ? gain_tt
+                     : (at_corner(supply, 105, 1.08) ? gain_slow_hot
+                     : (at_corner(supply, -40, 1.08) ? gain_slow_cold
+                     : (at_corner(supply, -40, 1.32) ? gain_fast_cold : 1000))) }
