* ----------------------------------------------------------------------------
* bias.spice  beta-helped bias generator for both RF stages
* ----------------------------------------------------------------------------
* Ports: iref, driver bias line vb_drv and its sense vs_drv, output bias line
* vb_out and its sense vs_out, vdd, gnd. The top level joins each sense to
* its line at the RF stage's ballast resistor.
*
* IREF sets everything, so IREF at zero leaves both bias lines unpowered.
* Each line is held by a PMOS follower whose gate sits on the collector of
* a one-emitter reference. Reference and RF ballasts share 3 kohm per
* emitter, so the stages mirror their references at any beta.
.subckt bias iref vb_drv vs_drv vb_out vs_out vdd gnd

* IREF input, holds the pin at one Vgs with or without VDD
xmn0  iref iref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.4u ps=21.4u
xmn1  pg   iref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.4u ps=21.4u

* PMOS mirror, 19 um unit at 100 uA so that |Vgs| stays near 0.65 V at slow_hot
xmp0  pg     pg vdd vdd sg13_lv_pmos w=19u  l=1u ng=1  ad=6.46p as=6.46p pd=38.7u ps=38.7u
xmp1  cro    pg vdd vdd sg13_lv_pmos w=171u l=1u ng=9  ad=58.1p as=58.1p pd=348u ps=348u  $ x9, output reference at 0.9 mA
xmp2  crd    pg vdd vdd sg13_lv_pmos w=114u l=1u ng=6  ad=38.8p as=38.8p pd=232u ps=232u  $ x6, driver reference at 0.6 mA
xmp3  vb_out pg vdd vdd sg13_lv_pmos w=76u  l=1u ng=4  ad=25.8p as=25.8p pd=155u ps=155u  $ x4 pull-up, covers base current at P1dB
xmp4  vb_drv pg vdd vdd sg13_lv_pmos w=38u  l=1u ng=2  ad=12.9p as=12.9p pd=77.4u ps=77.4u $ x2 pull-up

* output-stage reference, placed beside the output devices
xqro  cro bro gnd gnd npn13G2 Nx=1
xrbo  vs_out bro gnd rppd w=0.5u l=5.5u               $ 3 kohm, as 150 ohm for the output stage's twenty emitters
xmho  gnd cro vb_out vb_out sg13_lv_pmos w=76u l=0.13u ng=4 ad=17.3p as=17.3p pd=96.8u ps=96.8u   $ wide, so the reference collector sits near 0.4 V
xcco  cro gnd cap_cmim w=51u l=51u                    $ 4 pF, dominant pole of the helper loop
xcbo  vb_out gnd cap_cmim w=26u l=26u                 $ 1 pF line decoupling

* driver reference, placed away from the output stage
xqrd  crd brd gnd gnd npn13G2 Nx=1
xrbd  vs_drv brd gnd rppd w=0.5u l=5.5u               $ 3 kohm, as 250 ohm for the driver's twelve emitters
xmhd  gnd crd vb_drv vb_drv sg13_lv_pmos w=76u l=0.13u ng=4 ad=17.3p as=17.3p pd=96.8u ps=96.8u
xccd  crd gnd cap_cmim w=51u l=51u                    $ 4 pF
xcbd  vb_drv gnd cap_cmim w=26u l=26u                 $ 1 pF
.ends bias
