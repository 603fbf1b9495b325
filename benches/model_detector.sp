caepa60 model detector, reading against output power and the threshold taps
* ----------------------------------------------------------------------------
* model_detector.sp  detector law for the real-number model
* ----------------------------------------------------------------------------
* benches/model.py puts its includes in place of the setup field and the drive
* steps in place of the drive field: a PWL EMF amp, one step a level, ending at
* hold_first + k*hold, each a 3 dB step reached over 20 cycles.
*
* As in the detector bench, a 50 ohm source drives RFOUT and the detector
* into 50 ohm, the threshold string and the comparator load the DET pins,
* and the low tap is selected. The reading is taken in three windows of 60
* cycles at the end of each step, so that it can be carried to its settled
* value. Trapezoidal steps of 3 ps and a reltol of 1e-3, the detector
* bench's settings, under which its typical table is made.
@SETUP@

@DRIVE@
brf   rfs 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfs rfsa dc 0 ac 1
rsrc  rfsa rfout 50
rload rfout 0 50
xdet  rfout det_p det_n vdd 0 detector
xthr  det_n sel selb tap vdd 0 threshold
xcmp  det_p tap cmp vdd 0 comparator
xpins det_p det_n sel selb cmp vdd 0 pins

vdd   vdds 0 {vdd_aux}
ldd   vdds vddl 0.5n
rdd   vddl vdd 0.1

bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)
bdet  mdet 0 v = v(det_p) - v(det_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Taps above DET_N
* ----------------------------------------------------------------------------
op
let tap_low = v(xthr.tlo) - v(det_n)
let tap_high = v(xthr.thi) - v(det_n)
set tap_low_text = "$&tap_low"
set tap_high_text = "$&tap_high"

* ----------------------------------------------------------------------------
* Steps
* ----------------------------------------------------------------------------
option reltol=1e-3 method=trap
save v(msin) v(mcos) v(mdet)
tran 3p @STOP@ 0 3p

let window = 60/60.5e9
let hold_first = @HOLD_FIRST@
let hold = @HOLD@
let out_sin = vector(@COUNT@)*0 + 1e30
let out_cos = vector(@COUNT@)*0 + 1e30
let det_first = vector(@COUNT@)*0 + 1e30
let det_prev = vector(@COUNT@)*0 + 1e30
let det_last = vector(@COUNT@)*0 + 1e30
let n = 0
while n lt @COUNT@
  let t3 = hold_first + n*hold
  let t2 = t3 - window
  let t1 = t2 - window
  let t0 = t1 - window
  let m_s = 1e30
  let m_c = 1e30
  let m_d0 = 1e30
  let m_d1 = 1e30
  let m_d2 = 1e30
  meas tran m_s avg v(msin) from=$&t2 to=$&t3
  meas tran m_c avg v(mcos) from=$&t2 to=$&t3
  meas tran m_d0 avg v(mdet) from=$&t0 to=$&t1
  meas tran m_d1 avg v(mdet) from=$&t1 to=$&t2
  meas tran m_d2 avg v(mdet) from=$&t2 to=$&t3
  let out_sin[n] = m_s
  let out_cos[n] = m_c
  let det_first[n] = m_d0
  let det_prev[n] = m_d1
  let det_last[n] = m_d2
  let n = n + 1
end

let tap_low = vector(@COUNT@)*0 + $tap_low_text
let tap_high = vector(@COUNT@)*0 + $tap_high_text
let spacing = vector(@COUNT@)*0 + window
let step = vector(@COUNT@)
setscale step
wrdata model_detector.txt out_sin out_cos det_first det_prev det_last tap_low tap_high spacing
.endc
.end
