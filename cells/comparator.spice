* ----------------------------------------------------------------------------
* comparator.spice  continuous-time comparator, PMOS inputs
* ----------------------------------------------------------------------------
* Ports: inputs inp and inn, output out, vdd, gnd.
*
* out is high when inp is above inn. A resistor-loaded preamp with a gain
* near 5 drives a second PMOS pair with a mirror load, so a 10 mV input
* already switches most of the second stage's tail current.
*
* Wire loads are estimates at 0.1 fF/um on each net longer than about 20 um
* until the cell is drawn; tail2, dc, n2 and the inverter nodes stay local.
.subckt comparator inp inn out vdd gnd

* bias, 5 uA from VDD across an rppd
xrb   vdd nbias gnd rppd w=0.5u l=330u                $ 172 kohm
xmb0  nbias nbias gnd gnd sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmb1  pbias nbias gnd gnd sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmb2  pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cwnb  nbias gnd 3f                                    $ estimate: 30 um from the folded 330 um resistor to both gates
cwpb  pbias gnd 4f                                    $ estimate: 40 um gate line to both tails

* preamp
xmt   tail pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u    $ 62 uA
xm1   da inp tail tail sg13_lv_pmos w=10u l=0.2u ng=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u       $ small, to keep the kickback into the tap low
xm2   db inn tail tail sg13_lv_pmos w=10u l=0.2u ng=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrla  da gnd gnd rppd w=0.5u l=29u                    $ 15 kohm, outputs near 0.45 V and a gain near 5
xrlb  db gnd gnd rppd w=0.5u l=29u
cwt   tail gnd 3f                                     $ estimate: 30 um across the 40 um tail and both pairs
cwa   da gnd 3f                                       $ estimate: 30 um, the 29 um load to the second pair
cwb   db gnd 3f                                       $ estimate: 30 um, as da

* second stage
xmt2  tail2 pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u   $ 22 uA
xm9   dc da tail2 tail2 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm10  n2 db tail2 tail2 sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm11  dc dc gnd gnd sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm12  n2 dc gnd gnd sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverters, the first with a low threshold because n2 tops out near 0.9 V
xmn1  o3 n2 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp1  o3 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn2  o4 o3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp2  o4 o3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn3  out o4 gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp3  out o4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwo   out gnd 5f                                      $ estimate: 50 um to the test logic
.ends comparator
