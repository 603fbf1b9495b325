* ----------------------------------------------------------------------------
* threshold.spice  rppd string and tap select for the comparator
* ----------------------------------------------------------------------------
* The string runs from VDD down to DET_N, so its current is set by VDD across
* the top resistor and each tap sits a fixed fraction of VDD - DET_N above
* DET_N. All three resistors share one width, so the taps follow their
* ratios and the detector offset, never the absolute sheet resistance.
.subckt threshold det_n sel selb tap vdd gnd

* string, about 20 uA, drawn through the detector's twin sink
xra   det_n tlo gnd rppd w=1u l=21.99u                $ 5.72 kohm, low tap at the -5 dBm reading
xrb   tlo thi gnd rppd w=1u l=28.04u                  $ 7.27 kohm, high tap at the +2 dBm reading
xrc   thi vdd gnd rppd w=1u l=163.25u                 $ 42.0 kohm sets the string current

* tap select, sel high picks the high tap
xnh   thi sel tap gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xph   thi selb tap vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnl   tlo selb tap gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpl   tlo sel tap vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends threshold
