caepa60 model reference, output P1dB of the RF chain on transistors
* ----------------------------------------------------------------------------
* model_chain.sp  held levels around the model's compression point
* ----------------------------------------------------------------------------
* benches/model.py puts its includes in place of the setup field and the
* model's input P1dB in place of the aim field. The chain is the RF chain
* of the macro with the detector's tap at RFOUT, driven from 50 ohm into
* 50 ohm at 60.5 GHz. The threshold string and the comparator, which do not
* touch the RF path and double the CPU time, are left out.
*
* As in the compression bench, P1dB is referred to the AC gain of this
* deck and read between levels 1 dB apart. Each is held 3 ns, and the
* output is taken over its last 60 cycles and the 60 before them, both
* clear of the step, from which the drift still to come is extrapolated.
* A level still drifting is held longer by whole windows. At tt a level held 15 ns from the start settled within 0.02 dB of
* its value 1.5 ns in. A 1 ns level 25 dB under the aim comes first, whose
* transient gain the script holds to the AC gain. A 1 ns level 2 dB under
* the first held one then brings the bias lines and the devices' heating
* near the drive. The first held level lies 0.5 dB under the aim; the levels then
* climb, or fall if the first is already compressed 1 dB, until two of them
* bracket the compression point. Trapezoidal steps of at most 0.5 ps.
*
* A last level at the macro's full drive, the full field, follows, held and
* judged as the levels before it. The half carrier at RFOUT is read with it.
@SETUP@
.options method=trap

xamp  rfin rfout vcc vdd 0 iref vb_drv vb_drv vb_out vb_out amplifier
xsup  vcc vdd iref 0 supplies
xdet  rfout det_p det_n vdd 0 detector
rdp   det_p 0 100k
cdp   det_p 0 1p
rdn   det_n 0 100k
cdn   det_n 0 1p
rload rfout 0 50

* drive, available power in dBm, each change smoothed over 0.1 ns; the
* first 20 ps rise 30 dB, so the transient does not start at full swing
vlvl  lvls lvlo dc -60
vrise lvlo 0 pwl(0 -30 20p 0)
rlvl  lvls lvl 1k
clvl  lvl 0 100f
bamp  amp 0 v = sqrt(0.4*pwr(10, v(lvl)/10))
brf   rfe 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfe rfs dc 0 ac 1
rsrc  rfs rfin 50

bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)
bhsin mhsin 0 v = v(rfout)*sin(pi*60.5e9*time)
bhcos mhcos 0 v = v(rfout)*cos(pi*60.5e9*time)

.save v(rfout) v(msin) v(mcos) v(mhsin) v(mhcos)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Small-signal gain
* ----------------------------------------------------------------------------
ac lin 1 60.5e9 60.5e9
let gain_ac = db(2*v(rfout))
set gain_ac_text = "$&gain_ac"

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
let aim = @AIM@
let pin_set = aim - 25
alter vlvl dc = $&pin_set
stop when time > 1n
tran 0.5p 100n 0 0.5p

* small-signal level, 30 cycles before its end; the tran plot knows none
* of the vectors set ahead of it
let aim = @AIM@
let small_pin = aim - 25
let small_window = 30/60.5e9
let small_end = time[length(time) - 1]
let small_start = small_end - small_window
let m_ss = 1e30
let m_sc = 1e30
meas tran m_ss avg v(msin) from=$&small_start to=$&small_end
meas tran m_sc avg v(mcos) from=$&small_start to=$&small_end
set small_pin_text = "$&small_pin"
set small_sin_text = "$&m_ss"
set small_cos_text = "$&m_sc"
set small_end_text = "$&small_end"

let pin_set = aim - 2.5
alter vlvl dc = $&pin_set
let tend = small_end + 1n
delete all
stop when time > $&tend
resume

let aim = @AIM@
let gain_ac = $gain_ac_text
let target = gain_ac - 1
let window = 60/60.5e9
let hold = 3n
let levels_max = 5
let decay = exp(-window/@TAU@)
let drift_db = @DRIFT@
let extra_most = @EXTRA_MOST@
let pin_dbm  = vector(5)*0
let sin_last = vector(5)*0 + 1e30
let cos_last = vector(5)*0 + 1e30
let sin_prev = vector(5)*0 + 1e30
let cos_prev = vector(5)*0 + 1e30
let used     = vector(5)*0
let t_end    = vector(5)*0
let extra_windows = vector(5)*0
let direction = 0
let gain_before = 0
let extra = 0
let n = 0
let pin_set = aim - 0.5
alter vlvl dc = $&pin_set
let tnow = time[length(time) - 1]
let tend = tnow + hold
delete all
stop when time > $&tend
resume

* A level whose output power has more than the drift field still to come,
* extrapolated over the tau field as compression.remaining_drift does, is
* held one window longer, at most the extra_most field of windows; the
* script judges the drift again. A failed meas keeps its old value, so each
* starts from a sentinel that the script refuses.
while n lt levels_max
  let tnow = time[length(time) - 1]
  let t1 = tnow - window
  let t0 = t1 - window
  let m_sl = 1e30
  let m_cl = 1e30
  let m_sp = 1e30
  let m_cp = 1e30
  meas tran m_sl avg v(msin) from=$&t1 to=$&tnow
  meas tran m_cl avg v(mcos) from=$&t1 to=$&tnow
  meas tran m_sp avg v(msin) from=$&t0 to=$&t1
  meas tran m_cp avg v(mcos) from=$&t0 to=$&t1
  let change = db(sqrt(m_sl^2 + m_cl^2)) - db(sqrt(m_sp^2 + m_cp^2))
  let moving = abs(change*decay/(1 - decay)) gt drift_db
  if moving*(extra lt extra_most)
    let extra = extra + 1
    let tend = tnow + window
  else
    let pin_dbm[n] = pin_set
    let sin_last[n] = m_sl
    let cos_last[n] = m_cl
    let sin_prev[n] = m_sp
    let cos_prev[n] = m_cp
    let used[n] = 1
    let t_end[n] = tnow
    let extra_windows[n] = extra
    let gain_now = db(2*sqrt(m_sl^2 + m_cl^2)) + 10 - pin_set
    let n = n + 1

    * the first level sets the direction, a crossing ends the sweep
    let compressed = gain_now le target
    if direction eq 0
      if compressed
        let direction = -1
      else
        let direction = 1
      end
    else
      let was_compressed = gain_before le target
      if compressed ne was_compressed
        break
      end
    end
    let gain_before = gain_now
    if n ge levels_max
      break
    end
    let pin_set = pin_set + direction
    alter vlvl dc = $&pin_set
    let extra = 0
    let tend = tnow + hold
  end
  delete all
  stop when time > $&tend
  resume
end

* ----------------------------------------------------------------------------
* Full drive
* ----------------------------------------------------------------------------
* held and judged as the levels above
let full_level = @FULL@
alter vlvl dc = $&full_level
let extra = 0
let tend = tnow + hold
delete all
stop when time > $&tend
resume

let settling = 1
while settling
  let full_time = time[length(time) - 1]
  let t1 = full_time - window
  let t0 = t1 - window
  let m_sl = 1e30
  let m_cl = 1e30
  let m_sp = 1e30
  let m_cp = 1e30
  meas tran m_sl avg v(msin) from=$&t1 to=$&full_time
  meas tran m_cl avg v(mcos) from=$&t1 to=$&full_time
  meas tran m_sp avg v(msin) from=$&t0 to=$&t1
  meas tran m_cp avg v(mcos) from=$&t0 to=$&t1
  let change = db(sqrt(m_sl^2 + m_cl^2)) - db(sqrt(m_sp^2 + m_cp^2))
  let moving = abs(change*decay/(1 - decay)) gt drift_db
  let settling = moving*(extra lt extra_most)
  if settling
    let extra = extra + 1
    let tend = full_time + window
    delete all
    stop when time > $&tend
    resume
  end
end
let m_hs = 1e30
let m_hc = 1e30
meas tran m_hs avg v(mhsin) from=$&t1 to=$&full_time
meas tran m_hc avg v(mhcos) from=$&t1 to=$&full_time
let full_pin = vector(5)*0 + full_level
let full_end = vector(5)*0 + full_time
let full_sin = vector(5)*0 + m_sl
let full_cos = vector(5)*0 + m_cl
let full_sin_prev = vector(5)*0 + m_sp
let full_cos_prev = vector(5)*0 + m_cp
let half_sin = vector(5)*0 + m_hs
let half_cos = vector(5)*0 + m_hc
let full_extra = vector(5)*0 + extra

let small_pin = vector(5)*0 + $small_pin_text
let small_sin = vector(5)*0 + $small_sin_text
let small_cos = vector(5)*0 + $small_cos_text
let small_end = vector(5)*0 + $small_end_text
let gain_ref = vector(5)*0 + $gain_ac_text
let spacing = vector(5)*0 + window
let step = vector(5)
setscale step
wrdata model_chain.txt used pin_dbm t_end sin_last cos_last sin_prev cos_prev gain_ref spacing small_pin small_sin small_cos small_end full_pin full_end full_sin full_cos full_sin_prev full_cos_prev half_sin half_cos full_extra extra_windows
.endc
.end
