caepa60 S-parameters, 1 to 120 GHz
* ----------------------------------------------------------------------------
* sparams.sp  small-signal gain, match, stability and collector load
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

* output collector probe, driven only in the last analysis
iprb  0 xdut.xamp.oc dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp lin 239 1e9 120e9
wrdata sparams.txt s_1_1 s_1_2 s_2_1 s_2_2

* collector impedance at the carrier and its second harmonic
* The port sources stay in as their 50 ohm, so both RF ports are
* terminated while 1 A flows into the collector node.
alter vrf acmag = 0
alter iprb acmag = 1
ac lin 3 60.5e9 121e9
let zoc = v(xdut.xamp.oc)
wrdata collector.txt zoc
.endc
.end
