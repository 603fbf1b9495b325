caepa60 model detector, reading against output power and the threshold taps
* ----------------------------------------------------------------------------
* model_detector.sp  detector law for the real-number model
* ----------------------------------------------------------------------------
* benches/model.py puts its includes in place of the setup field and the
* levels, available power at RFOUT in dBm, in place of the levels field.
*
* As in the detector bench, a 50 ohm source drives RFOUT and the detector
* into 50 ohm, the threshold string and the comparator load the DET pins,
* and the low tap is selected. Trapezoidal steps of 3 ps and a reltol of
* 1e-3, the detector bench's settings, under which its typical table is
* made.
*
* Each level is held until its reading settles. The reading is averaged
* over windows of 60 cycles, and its last three windows are carried to a
* settled value as compression.settled_value does. The level ends once two
* estimates one window apart agree within the agree field of the reading,
* after at least the least windows (the first level, which charges the DET
* pins from rest, after the first windows). A level still moving after the
* most windows ends there unsettled, and the script refuses it. The reading
* settles with a time constant from about 1.3 ns at fast_cold to 3.5 ns at
* slow_hot, so a fixed hold is too long at one corner or too short at the
* other.
@SETUP@

* drive, available power in dBm at RFOUT, each change smoothed over 0.1 ns;
* the first 20 ps rise 30 dB, so the transient does not start at full swing
vlvl  lvls lvlo dc -60
vrise lvlo 0 pwl(0 -30 20p 0)
rlvl  lvls lvl 1k
clvl  lvl 0 100f
bamp  amp 0 v = 2*sqrt(0.1*pwr(10, v(lvl)/10))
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

.save v(msin) v(mcos) v(mdet) v(xthr.tlo) v(xthr.thi) v(det_n)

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
* Levels
* ----------------------------------------------------------------------------
option reltol=1e-3 method=trap
alter vlvl dc = @FIRST@
let tend = (@FIRST_WINDOWS@ - 1)*60/60.5e9
stop when time > $&tend
tran 3p 400n 0 3p

* the tran plot knows none of the vectors set ahead of it
@LEVELS@
let window = 60/60.5e9
let decay = exp(-window/@TAU@)
let agree = @AGREE@
let least = @LEAST_WINDOWS@
let most = @MOST_WINDOWS@

* A failed meas keeps its old value, so each starts from a sentinel that
* the script refuses.
let out_sin = vector(@COUNT@)*0 + 1e30
let out_cos = vector(@COUNT@)*0 + 1e30
let det_first = vector(@COUNT@)*0 + 1e30
let det_prev = vector(@COUNT@)*0 + 1e30
let det_last = vector(@COUNT@)*0 + 1e30
let t_end = vector(@COUNT@)*0
let windows = vector(@COUNT@)*0
let settled = vector(@COUNT@)*0
let n = 0
let held = @FIRST_WINDOWS@ - 1
let enough = @FIRST_WINDOWS@
let before = 1e30
while n lt @COUNT@
  let tnow = time[length(time) - 1]
  let t2 = tnow - window
  let t1 = t2 - window
  let t0 = t1 - window
  let m_d0 = 1e30
  let m_d1 = 1e30
  let m_d2 = 1e30
  meas tran m_d0 avg v(mdet) from=$&t0 to=$&t1
  meas tran m_d1 avg v(mdet) from=$&t1 to=$&t2
  meas tran m_d2 avg v(mdet) from=$&t2 to=$&tnow

  * settled estimate, a single pole no slower than the tau field
  let early = m_d1 - m_d0
  let late = m_d2 - m_d1
  let estimate = m_d2
  if early*late gt 0
    let ratio = late/early
    if ratio gt decay
      let ratio = decay
    end
    let estimate = m_d2 + late*ratio/(1 - ratio)
  end
  let agreed = abs(estimate - before) lt agree*abs(estimate)
  let done = (held ge enough)*agreed + (held ge most)

  if done
    let m_s = 1e30
    let m_c = 1e30
    meas tran m_s avg v(msin) from=$&t2 to=$&tnow
    meas tran m_c avg v(mcos) from=$&t2 to=$&tnow
    let out_sin[n] = m_s
    let out_cos[n] = m_c
    let det_first[n] = m_d0
    let det_prev[n] = m_d1
    let det_last[n] = m_d2
    let t_end[n] = tnow
    let windows[n] = held
    let settled[n] = (held ge enough)*agreed
    let n = n + 1
    if n ge @COUNT@
      break
    end
    let next = level[n]
    alter vlvl dc = $&next
    let held = least - 1
    let enough = least
    let before = 1e30
    let tend = tnow + held*window
  else
    let before = estimate
    let held = held + 1
    let tend = tnow + window
  end
  delete all
  stop when time > $&tend
  resume
end

let tap_low = vector(@COUNT@)*0 + $tap_low_text
let tap_high = vector(@COUNT@)*0 + $tap_high_text
let spacing = vector(@COUNT@)*0 + window
let step = vector(@COUNT@)
setscale step
wrdata model_detector.txt out_sin out_cos det_first det_prev det_last tap_low tap_high spacing t_end windows settled
.endc
.end
