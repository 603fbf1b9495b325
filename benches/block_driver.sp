caepa60 driver block, chain gain with the drawn driver
* ----------------------------------------------------------------------------
* block_driver.sp  RF chain gain with the drawn driver
* ----------------------------------------------------------------------------
* The driver is the extracted layout; its neighbours, the output stage,
* the bias generator and the coils, are their schematics.
.include cells/coil.spice
.include cells/output.spice
.include cells/bias.spice
.include cells/amplifier.spice
.include benches/fixture.inc

xamp  rfin rfout vcc vdd 0 iref vb_drv vb_drv vb_out vb_out amplifier
xsup  vcc vdd iref 0 supplies

* RF ports
vrf   rfin  0 dc 0 ac 1 portnum 1 z0 50
vload rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
sp lin 7 59e9 62e9
let gain = db(s_2_1)
let gain_min_db = vecmin(gain)
print gain_min_db
.endc
.end
