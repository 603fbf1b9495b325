* ----------------------------------------------------------------------------
* fixture.inc  tester supplies and pin loads
* ----------------------------------------------------------------------------
* Supplies come through 0.5 nH and 0.1 ohm, and IREF is 100 uA with
* 100 kohm across it.
.subckt supplies vcc vdd iref gnd
vcc   vccs gnd {vdd}
lcc   vccs vccl 0.5n
rcc   vccl vcc 0.1
vdd   vdds gnd {vdd_aux}
ldd   vdds vddl 0.5n
rdd   vddl vdd 0.1
iref  gnd iref 100u
rref  iref gnd 100k
.ends supplies

* DET pins see 100 kohm and 1 pF, the comparator drives a kit buffer, and
* the tap select pins sit at the low tap through kit cells.
.subckt pins det_p det_n sel selb cmp vdd gnd
rdp   det_p gnd 100k
cdp   det_p gnd 1p
rdn   det_n gnd 100k
cdn   det_n gnd 1p
xtie  sel vdd gnd sg13g2_tielo
xinv  selb sel vdd gnd sg13g2_inv_1
xbuf  cmpbuf cmp vdd gnd sg13g2_buf_1
.ends pins
