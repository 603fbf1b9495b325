* ----------------------------------------------------------------------------
* coil.spice  lumped coil, Q of 15 at 60.5 GHz
* ----------------------------------------------------------------------------
* Ports: the coil's ends a and b.
*
* l is the spiral, wire the length of its connecting wire in um. Extraction
* gives capacitance only, so the wire's inductance is estimated here at
* 1 pH/um and its resistance at 2 mohm/um of 5 um wide TopMetal2.
.subckt coil a b l=50p wire=0
.param ltot = {l + wire*1p}
.param rpar = {15*2*3.14159265*60.5e9*ltot}
.param rser = {1m + wire*2m}
l1  a m {ltot}
rp1 a m {rpar}
rs1 m b {rser}
.ends coil
