* ----------------------------------------------------------------------------
* amplifier.spice  RF chain, bias generator and coils
* ----------------------------------------------------------------------------
* Coil wire lengths follow the floorplan: 50 um at the input and output
* match, 40 um at the driver collector and interstage, 5 um for Le. Each
* reference senses its bias line through vs_drv or vs_out, which the level
* above joins to vb_drv or vb_out.
.subckt amplifier rfin rfout vcc vdd gnd iref vb_drv vs_drv vb_out vs_out

* bias
xbias iref vb_drv vs_drv vb_out vs_out vdd gnd bias

* driver stage
xdrv  rfin db dbr dc dcf vcc vb_drv gnd driver
xlin  db dbr coil l=23p wire=50                       $ 73 pH input shunt
xld   dc dcf coil l=50p wire=40                       $ 90 pH driver collector shunt

* output stage
xout  dc ob obr oc ocf oe ot oo om rfout vcc vb_out gnd output
xlis  ob obr coil l=11p wire=40                       $ 51 pH interstage shunt
xlc   oc ocf coil l=48p wire=20                       $ 68 pH collector shunt
xle   oe gnd coil l=3p wire=5                         $ 8 pH emitter degeneration
xlt   ot gnd coil l=20p wire=10                       $ 30 pH harmonic trap
xlo   oc oo coil l=0 wire=44                          $ 44 pH series arm, the match wire itself
xlm   oo om coil l=0 wire=6                           $ 6 pH rest of the match wire
.ends amplifier
