caepa60 S-parameters, 1 to 120 GHz
* ----------------------------------------------------------------------------
* sparams.sp  small-signal gain, match and stability
* ----------------------------------------------------------------------------
.include cells/amplifier.spice
.include cells/caepa60.spice
.include benches/fixture.inc

xdut  rfin rfout vcc vdd 0 iref det_p det_n sel selb cmp caepa60
xsup  vcc vdd iref 0 supplies
xpin  det_p det_n sel selb cmp vdd 0 pins

* RF ports
vrf   rfin  0 dc 0 ac 1 portnum 1 z0 50
vload rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
op
sp lin 239 1e9 120e9
wrdata sparams.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
