caepa60 model blocks, S-parameters of the driver and the output stage apart
* ----------------------------------------------------------------------------
* model_sparams.sp  four-port of the RF chain cut at the interstage
* ----------------------------------------------------------------------------
* benches/model.py puts its includes in place of the setup field: the corner header,
* the cells, the chain cut at the driver collector (dc on the driver side,
* oin on the output stage side) and the tester fixture. Both stages share
* one bias generator and one supply, as in the macro.
@SETUP@

xamp  rfin dc oin rfout vcc vdd 0 iref vb_drv vb_drv vb_out vb_out amplifier_split
xsup  vcc vdd iref 0 supplies
xdet  rfout det_p det_n vdd 0 detector
rdp   det_p 0 100k
cdp   det_p 0 1p
rdn   det_n 0 100k
cdn   det_n 0 1p

* ports: driver input, driver collector (DC blocked), output stage input,
* RFOUT
vp1   rfin 0 dc 0 ac 1 portnum 1 z0 50
cblk  dc p2 10n
vp2   p2 0 dc 0 ac 0 portnum 2 z0 50
vp3   oin 0 dc 0 ac 0 portnum 3 z0 50
vp4   rfout 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op

* band of the gain fit, 0.5 GHz apart so that 60.5 GHz is a point
sp lin 41 50e9 70e9
wrdata model_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* carrier and its harmonics, for the neighbour networks
sp lin 3 60.5e9 181.5e9
wrdata model_harmonics.txt s_2_2 s_3_3
.endc
.end
