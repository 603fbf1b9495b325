caepa60 detector reading and window edges against output power at 60.5 GHz
* ----------------------------------------------------------------------------
* detector.sp  drive steps at RFOUT, waveforms for the table and the edges
* ----------------------------------------------------------------------------
* Nine steps from -5 to +3 dBm at RFOUT, 1 dB apart, the judged range and
* no more. detector_post.py reads the last 60 cycles of each step. The
* first step charges the DET pins from rest and is held 12 ns, the others
* 8 ns. The reading settles with a time constant near 3.3 ns at slow_hot,
* the slowest corner, where these holds leave it within 0.11 dB of its
* level 16 ns into a step.
*
* Trapezoidal steps of 3 ps (5.5 a cycle) and a reltol of 1e-3. At tt they
* read each level within 0.8 % of 1.5 ps steps, and in 58 % of their CPU
* time. Gear's method at 1.5 ps, the earlier setting, damped the carrier and
* read 1.6 % low; trapezoidal steps of 4 ps read the +2 dBm level 7 % low.
* The typical table is made with the same settings.
.include benches/fixture.inc

.param hold_first = 12n
.param hold       = 8n
.param ramp       = {20/60.5e9}
.func emf(dbm) {2*sqrt(0.1*pwr(10, dbm/10))}
.func edge(k)  {hold_first + (k - 1)*hold}

* ----------------------------------------------------------------------------
* Drive stand-in: a 50 ohm source into RFOUT and the detector, 50 ohm load.
* Swap this part for the whole macro driven at RFIN. The tran part of the
* deck reads only rfout, det_p, det_n and the taps; the RFOUT load figures
* use rfsa and hold only for this stand-in.
* ----------------------------------------------------------------------------
vamp  amp 0 pwl(0 0 {ramp} {emf(-5)}
+  {edge(1)} {emf(-5)} {edge(1)+ramp} {emf(-4)}
+  {edge(2)} {emf(-4)} {edge(2)+ramp} {emf(-3)}
+  {edge(3)} {emf(-3)} {edge(3)+ramp} {emf(-2)}
+  {edge(4)} {emf(-2)} {edge(4)+ramp} {emf(-1)}
+  {edge(5)} {emf(-1)} {edge(5)+ramp} {emf(0)}
+  {edge(6)} {emf(0)} {edge(6)+ramp} {emf(1)}
+  {edge(7)} {emf(1)} {edge(7)+ramp} {emf(2)}
+  {edge(8)} {emf(2)} {edge(8)+ramp} {emf(3)})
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

* quiescent current of detector, string and comparator, taps above DET_N
op
let supply_ua = -1e6*i(vdd)
let det_n_mv = 1e3*v(det_n)
let tap_low_mv = 1e3*(v(xthr.tlo) - v(det_n))
let tap_high_mv = 1e3*(v(xthr.thi) - v(det_n))
echo "supply_ua = $&supply_ua"
echo "det_n_mv = $&det_n_mv"
echo "tap_low_mv = $&tap_low_mv"
echo "tap_high_mv = $&tap_high_mv"

* load of the tap on RFOUT, from the stand-in's source and load currents
ac lin 1 60.5e9 60.5e9
let ydet = (v(rfsa) - v(rfout))/50/v(rfout) - 1/50
let load_ff = 1e15*imag(ydet)/(2*pi*60.5e9)
let load_kohm = 1e-3/real(ydet)
echo "rfout_load_ff = $&load_ff"
echo "rfout_load_kohm = $&load_kohm"

* drive steps, step k ends at hold_first + k*hold
option reltol=1e-3 method=trap
save v(rfout) v(det_p) v(det_n) v(xthr.tlo) v(xthr.thi)
tran 3p 76n 0 3p
wrdata detector.txt v(rfout) v(det_p) v(det_n) v(xthr.tlo) v(xthr.thi)

let nominal_dbm = vector(9) - 5
let step_end = 12n + 8n*vector(9)
setscale nominal_dbm
wrdata detector_steps.txt step_end
.endc
.end
