* ----------------------------------------------------------------------------
* amplifier.spice  RF chain, bias generator and coils
* ----------------------------------------------------------------------------
* Ports: rfin, rfout, supplies vcc and vdd, gnd, iref, the driver bias line
* vb_drv and its sense vs_drv, the output bias line vb_out and its sense
* vs_out.
*
* Coil wire lengths follow the floorplan: 45 um at the input and 50 um at
* the output match, 40 um at the driver collector and interstage, 5 um for
* Le. The coils were tuned with the drawn core extracted. Each
* reference senses its bias line through vs_drv or vs_out, which the level
* above joins to vb_drv or vb_out.
.subckt amplifier rfin rfout vcc vdd gnd iref vb_drv vs_drv vb_out vs_out

* bias
xbias iref vb_drv vs_drv vb_out vs_out vdd gnd bias

* driver stage
xdrv  rfin db dbr dc dcf dd vcc vb_drv gnd driver
xlin  db dbr coil l=0 wire=45                        $ 45 pH input shunt, its wire alone
xld   dc dcf coil l=0 wire=40                       $ 40 pH driver collector shunt, its wire alone
xldm  dd gnd coil l=100p wire=20                      $ 120 pH damper coil

* output stage
xout  dc ob obr oc ocf oe ot oo om rfout vcc vb_out gnd output
xlis  ob obr coil l=40p wire=40                       $ 80 pH interstage shunt
xlc   oc ocf coil l=30p wire=20                       $ 50 pH collector shunt, resonates the devices' output capacitance
xle   oe gnd coil l=3p wire=5                         $ 8 pH emitter degeneration, holds K above 1 near 43 GHz
xlt   ot gnd coil l=68.6p wire=10                    $ 79 pH harmonic trap
xlo   oc oo coil l=26p wire=44                        $ 70 pH series arm of the L-section
xlm   oo om coil l=0 wire=6                           $ 6 pH rest of the match wire

* wire estimates from the core's ports to the coils
cwdc  dc gnd 4f                                       $ 40 um driver collector to its coil
cwoc  oc gnd 5f                                       $ 50 um output collector to the match
.ends amplifier
