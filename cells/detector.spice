* ----------------------------------------------------------------------------
* detector.spice  HBT envelope detector with undriven twin
* ----------------------------------------------------------------------------
* Ports: rfout (the tap), detector outputs det_p and det_n, vdd, gnd.
*
* The reading is V(det_p) - V(det_n). The twin runs at four times the current
* of the driven side, so the reading carries a VT ln 4 term that cancels most
* of the fall of the detector law with temperature. NMOS sinks keep the law
* independent of the bias current and of the supply.
.subckt detector rfout det_p det_n vdd gnd

* tap
xct   rfout bp cap_cmim w=6.5u l=6.5u                 $ 64 fF, four times the base load, so the HBT corner moves the swing little
cwb   bp gnd 2f                                       $ estimate: 20 um from the tap to the four bases

* sink reference, 8 uA
xrr   vdd nb gnd rppd w=0.5u l=238u                   $ 124 kohm
xm0   nb nb gnd gnd sg13_lv_nmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u

* base bias, a replica HBT fed from a PMOS mirror
xm1   pb nb gnd gnd sg13_lv_nmos w=20u l=2u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xm2   pb pb vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
xm3   vb pb vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u    $ weak inversion, saturated with 0.15 V at slow_cold
xqr   vb vb er gnd npn13G2 Nx=1
xre   er gnd gnd rppd w=0.5u l=46u                    $ 24 kohm puts DET_N near 0.1 V
xcvb  vb gnd cap_cmim w=20u l=20u                     $ 0.6 pF
xrbp  vb bp gnd rppd w=0.5u l=9.6u                    $ 5 kohm, isolates the tap
xrbn  vb bn gnd rppd w=1u l=4.6u                      $ 1.25 kohm, a quarter, so the base current drops match
cwv   vb gnd 3f                                       $ estimate: 30 um bias line to both groups

* driven HBT, four separate instances to average the area spread
xq1   vdd bp ep gnd npn13G2 Nx=1
xq2   vdd bp ep gnd npn13G2 Nx=1
xq3   vdd bp ep gnd npn13G2 Nx=1
xq4   vdd bp ep gnd npn13G2 Nx=1
xcep  ep gnd cap_cmim w=11.5u l=11.5u                 $ 0.2 pF holds the emitter at 60.5 GHz
xmsp  ep nb gnd gnd sg13_lv_nmos w=80u l=2u ng=8 ad=27.2p as=27.2p pd=160.7u ps=160.7u    $ 15 uA

* undriven twin
xq5   vdd bn en gnd npn13G2 Nx=1
xq6   vdd bn en gnd npn13G2 Nx=1
xq7   vdd bn en gnd npn13G2 Nx=1
xq8   vdd bn en gnd npn13G2 Nx=1
xcen  en gnd cap_cmim w=11.5u l=11.5u
xmsn  en nb gnd gnd sg13_lv_nmos w=400u l=2u ng=32 ad=136p as=136p pd=800.7u ps=800.7u   $ 84 uA, of which the threshold string brings 20 uA

* output filter, corner at 0.7 GHz with the 1 pF pin load
xrfp  ep det_p gnd rppd w=2u l=1u                     $ 165 ohm
xcfp  det_p gnd cap_cmim w=14u l=14u                  $ 0.3 pF
xrfn  en det_n gnd rppd w=2u l=1u
xcfn  det_n gnd cap_cmim w=14u l=14u
cwp   det_p gnd 10f                                   $ estimate: 100 um to the pin and the comparator
cwn   det_n gnd 10f                                   $ estimate: 100 um to the pin and the string
.ends detector
