* ----------------------------------------------------------------------------
* caepa60.spice  top level, blocks and coils
* ----------------------------------------------------------------------------
* Coil wire lengths follow the floorplan: 50 um at the input and output
* match, 40 um at the driver collector and interstage, 5 um for Le.
.subckt caepa60 rfin rfout vcc vdd gnd iref det_p det_n sel selb cmp

* bias
xbias iref vb_drv vb_drv vb_out vb_out vdd gnd bias

* driver stage
xdrv  rfin db dbr dc dcf vcc vb_drv gnd driver
xlin  db dbr coil l=30p wire=50                       $ 80 pH input shunt
xld   dc dcf coil l=50p wire=40                       $ 90 pH driver collector shunt

* output stage
xout  dc ob obr oc ocf oe ot oo rfout vcc vb_out gnd output
xlis  ob obr coil l=10p wire=40                       $ 50 pH interstage shunt
xlc   oc ocf coil l=48p wire=20                       $ 68 pH collector shunt
xle   oe gnd coil l=3p wire=5                         $ 8 pH emitter degeneration
xlt   ot gnd coil l=20p wire=10                       $ 30 pH harmonic trap
xlo   oc oo coil l=0 wire=49                          $ 49 pH series arm, the match wire itself

* detector and test path
xdet  rfout det_p det_n vdd gnd detector
xthr  det_n sel selb tap vdd gnd threshold
xcmp  det_p tap cmp vdd gnd comparator
.ends caepa60
