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

* PMOS mirror, 20 um unit at 100 uA so that |Vgs| stays near 0.65 V at slow_hot
xmp0  pg     pg vdd vdd sg13_lv_pmos w=20u  l=1u ng=4  ad=6.8p  as=6.8p  pd=42.8u ps=42.8u
xmp1  cro    pg vdd vdd sg13_lv_pmos w=180u l=1u ng=36 ad=61.2p as=61.2p pd=381u  ps=381u   $ x9, output reference at 0.9 mA
xmp2  crd    pg vdd vdd sg13_lv_pmos w=120u l=1u ng=24 ad=40.8p as=40.8p pd=245u  ps=245u   $ x6, driver reference at 0.6 mA
xmp3  vb_out pg vdd vdd sg13_lv_pmos w=80u  l=1u ng=16 ad=27.2p as=27.2p pd=171u  ps=171u   $ x4 pull-up, covers base current at P1dB
xmp4  vb_drv pg vdd vdd sg13_lv_pmos w=40u  l=1u ng=8  ad=13.6p as=13.6p pd=85.6u ps=85.6u  $ x2 pull-up

* output-stage reference, placed beside the output devices
xqro  cro bro gnd gnd npn13G2 Nx=1
xrbo  vs_out bro gnd rppd w=0.5u l=5.5u               $ 3 kohm, as 150 ohm for the output stage's twenty emitters
xmho  gnd cro vb_out vb_out sg13_lv_pmos w=80u l=0.13u ng=16 ad=27.2p as=27.2p pd=171u ps=171u    $ wide, so the reference collector sits near 0.4 V
xcco  cro gnd cap_cmim w=51u l=51u                    $ 4 pF, dominant pole of the helper loop
xcbo  vb_out gnd cap_cmim w=26u l=26u                 $ 1 pF line decoupling

* driver reference, placed away from the output stage
xqrd  crd brd gnd gnd npn13G2 Nx=1
xrbd  vs_drv brd gnd rppd w=0.5u l=5.5u               $ 3 kohm, as 250 ohm for the driver's twelve emitters
xmhd  gnd crd vb_drv vb_drv sg13_lv_pmos w=80u l=0.13u ng=16 ad=27.2p as=27.2p pd=171u ps=171u
xccd  crd gnd cap_cmim w=51u l=51u                    $ 4 pF
xcbd  vb_drv gnd cap_cmim w=26u l=26u                 $ 1 pF
.ends bias
