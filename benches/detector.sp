caepa60 detector reading against output power at 60.5 GHz
* ----------------------------------------------------------------------------
* detector.sp  drive steps at RFOUT, waveforms for the table lookup
* ----------------------------------------------------------------------------
* Eleven steps from -6 to +4 dBm at RFOUT, 1 dB apart. The first is held
* 16 ns, the others 8 ns. The DET pins settle with a time constant near
* 3 ns at tt and 4 ns at slow_hot (1.5 pF through VT over the 15 uA sink),
* so slow_hot reads about 0.05 dB low for want of settling. detector_post.py reads the last 60 cycles
* of each step. Steps of 0.75 ps (22 a cycle) halve the run time against
* 0.5 ps and move the error by under 0.05 dB.
.include benches/fixture.inc

.param first = 16n
.param hold  = 8n
.param ramp  = {20/60.5e9}
.func emf(dbm) {2*sqrt(0.1*pwr(10, dbm/10))}

* ----------------------------------------------------------------------------
* Drive stand-in: a 50 ohm source into RFOUT and the detector, 50 ohm load.
* Swap this part for the whole macro driven at RFIN. The tran part of the
* deck reads only rfout, det_p and det_n; the RFOUT load figures use rfsa
* and hold only for this stand-in.
* ----------------------------------------------------------------------------
vamp  amp 0 pwl(0 0 {ramp} {emf(-6)}
+  {first} {emf(-6)} {first+ramp} {emf(-5)}
+  {first+hold} {emf(-5)} {first+hold+ramp} {emf(-4)}
+  {first+2*hold} {emf(-4)} {first+2*hold+ramp} {emf(-3)}
+  {first+3*hold} {emf(-3)} {first+3*hold+ramp} {emf(-2)}
+  {first+4*hold} {emf(-2)} {first+4*hold+ramp} {emf(-1)}
+  {first+5*hold} {emf(-1)} {first+5*hold+ramp} {emf(0)}
+  {first+6*hold} {emf(0)} {first+6*hold+ramp} {emf(1)}
+  {first+7*hold} {emf(1)} {first+7*hold+ramp} {emf(2)}
+  {first+8*hold} {emf(2)} {first+8*hold+ramp} {emf(3)}
+  {first+9*hold} {emf(3)} {first+9*hold+ramp} {emf(4)}
+  {first+10*hold} {emf(4)})
brf   rfs 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfs rfsa dc 0 ac 1
rsrc  rfsa rfout 50
rload rfout 0 50
xdet  rfout det_p det_n vdd 0 detector
* ----------------------------------------------------------------------------

* test path as in the macro, low tap selected
xthr  det_n sel selb tap vdd 0 threshold
xcmp  det_p tap cmp vdd 0 comparator
xpins det_p det_n sel selb cmp vdd 0 pins

* VDD through the bond wire
vdd   vdds 0 {vdd_aux}
ldd   vdds vddl 0.5n
rdd   vddl vdd 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* quiescent current of detector, string and comparator
op
let supply_ua = -1e6*i(vdd)
let det_n_mv = 1e3*v(det_n)
echo "supply_ua = $&supply_ua"
echo "det_n_mv = $&det_n_mv"

* load of the tap on RFOUT, from the stand-in's source and load currents
ac lin 1 60.5e9 60.5e9
let ydet = (v(rfsa) - v(rfout))/50/v(rfout) - 1/50
let load_ff = 1e15*imag(ydet)/(2*pi*60.5e9)
let load_kohm = 1e-3/real(ydet)
echo "rfout_load_ff = $&load_ff"
echo "rfout_load_kohm = $&load_kohm"

* drive steps, step k ends at first + k*hold
save v(rfout) v(det_p) v(det_n)
tran 0.75p 96n 0 0.75p
wrdata detector.txt v(rfout) v(det_p) v(det_n)

let nominal_dbm = vector(11) - 6
let step_end = 16n + 8n*vector(11)
setscale nominal_dbm
wrdata detector_steps.txt step_end
.endc
.end
