* ----------------------------------------------------------------------------
* threshold.spice  rppd string, its reference and the tap select
* ----------------------------------------------------------------------------
* Ports: det_n (foot of the string), tap select sel and its complement
* selb, tap to the comparator, vdd, gnd.
*
* The string hangs from DET_N and carries a current copied from a
* current-mode bandgap: Vbe/R1 plus VT ln 8/R0, summed so that the tempco
* cancels. All resistors are rppd of one width, so each tap is a fixed
* multiple of that sum and follows neither VDD, temperature nor the sheet
* resistance.
.subckt threshold det_n sel selb tap vdd gnd

* bandgap core, 10 uA a branch
* The kit spreads each npn13G2 instance by 10 % in area, so the eight-fold
* device is eight instances.
xq1   ra ra gnd gnd npn13G2 Nx=1
xq2a  qb qb gnd gnd npn13G2 Nx=1
xq2b  qb qb gnd gnd npn13G2 Nx=1
xq2c  qb qb gnd gnd npn13G2 Nx=1
xq2d  qb qb gnd gnd npn13G2 Nx=1
xq2e  qb qb gnd gnd npn13G2 Nx=1
xq2f  qb qb gnd gnd npn13G2 Nx=1
xq2g  qb qb gnd gnd npn13G2 Nx=1
xq2h  qb qb gnd gnd npn13G2 Nx=1
xr0   rb qb gnd rppd w=1u l=61.25u                    $ 15.8 kohm, the PTAT part
xr1a  ra gnd gnd rppd w=1u l=428.1u                   $ 110 kohm, the Vbe part
xr1b  rb gnd gnd rppd w=1u l=428.1u

* current sources, one finger of 8 um each
xm1   ra g vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u
xm2   rb g vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u
xm3   thi g vdd vdd sg13_lv_pmos w=64u l=4u ng=8 ad=21.76p as=21.76p pd=133.4u ps=133.4u
xm4   nt g vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ad=10.88p as=10.88p pd=66.72u ps=66.72u
xcg   g vdd cap_cmim w=20u l=20u                      $ 0.6 pF, dominant pole of the loop
cwg   g gnd 4f                                        $ estimate: 40 um gate line to the four sources

* amplifier, tail biased from the core
* The input pair is narrow and long, so its Vgs leaves room for the output
* to sit low: at slow_cold and 1.08 V the current sources need g near 0.5 V
* with the inputs at 0.78 V.
xmd   nt nt gnd gnd sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt   tail nt gnd gnd sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xna   g ra tail gnd sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnb   pd rb tail gnd sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpd   pd pd vdd vdd sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpg   g pd vdd vdd sg13_lv_pmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* start-up
* With both HBTs off, both inputs see R1 alone and the amplifier cannot
* tell them apart, so that state holds by itself. xsk pulls g down until
* xq3, a copy of xq1, carries more than the weak pull-up.
xsp   st gnd vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xq3   st ra gnd gnd npn13G2 Nx=1
xsk   g st gnd gnd sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* string, 20 uA into the detector's twin sink
* Each tap sits about 0.2 dB under the typical reading of its edge, which
* centres the edges over the corners, since the slow corners read low.
xra   det_n tlo gnd rppd w=1u l=21.43u                $ 5.58 kohm, low tap, -5 dBm
xrb   tlo thi gnd rppd w=1u l=27.75u                  $ 7.20 kohm, high tap, +2 dBm
cwh   thi gnd 3f                                      $ estimate: 30 um from the source and the string
cwl   tlo gnd 2f                                      $ estimate: 20 um within the string

* tap select, sel high picks the high tap
xnh   thi sel tap gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xph   thi selb tap vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnl   tlo selb tap gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpl   tlo sel tap vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwt   tap gnd 5f                                      $ estimate: 50 um to the comparator
.ends threshold
