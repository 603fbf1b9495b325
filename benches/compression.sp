caepa60 compression at 60.5 GHz
* ----------------------------------------------------------------------------
* compression.sp  drive sweep placed around the compression point
* ----------------------------------------------------------------------------
.include cells/amplifier.spice
.include cells/caepa60.spice
.include benches/fixture.inc

* The small-signal level sits at 25 dB under the AC gain, so it lies at
* least 20 dB under the input P1dB whenever the output P1dB is above -4 dBm.
* Two detector levels follow at about -4 and 0 dBm out, then a scan in 2 dB
* steps of 0.6 ns finds the crossing roughly. The settled levels step 1 dB
* from 1.5 dB under that estimate, 4 ns each, until the first one at or
* under the 1 dB line. The last two then bracket P1dB, where the P1dB, PAE
* and Vce figures are interpolated and the two settling rows are judged.
*
* Trapezoidal steps of at most 0.5 ps, reltol 3e-4. Gear damps the
* network (the small-signal gain read 0.39 dB low at 1 ps), and reltol 1e-3
* moved P1dB by up to 0.3 dB from one step size to the next. At tt, 0.5 ps
* read P1dB 0.14 dB under a 0.125 ps run, and reltol 3e-4 read it within
* 0.002 dB and PAE within 0.01 point of reltol 1e-4 in 17 % fewer Newton
* iterations.
.options reltol=3e-4 method=trap

xdut  rfin rfout vcc vdd 0 iref det_p det_n sel selb cmp caepa60
xsup  vcc vdd iref 0 supplies
xpin  det_p det_n sel selb cmp vdd 0 pins
rload rfout 0 50

* drive, available power in dBm set by the sweep, each change smoothed
* over 0.1 ns
vlvl  lvls 0 dc -60
rlvl  lvls lvl 1k
clvl  lvl 0 100f
bamp  amp 0 v = sqrt(0.4*pwr(10, v(lvl)/10))
brf   rfe 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfe rfs dc 0 ac 1
rsrc  rfs rfin 50

* quadrature mixers and products, averaged over whole cycles by meas
bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)
bpin  mpin 0 v = v(rfin)*(v(rfs) - v(rfin))/50
bvce  mvce 0 v = v(xdut.xamp.oc) - v(xdut.xamp.oe)
bdet  mdet 0 v = v(det_p) - v(det_n)

.save v(rfout) v(msin) v(mcos) v(mpin) v(mvce) v(mdet) v(xsup.vccs) v.xsup.vcc#branch
* Each stage's DC current is read in its collector coil, because the
* devices are renamed once a drawn stage is extracted.
.save i(l.xdut.xamp.xld.l1) i(l.xdut.xamp.xlc.l1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Small-signal gain
* ----------------------------------------------------------------------------
ac lin 1 60.5e9 60.5e9
let gain_ac = db(2*v(rfout))
set gain_ac_text = "$&gain_ac"

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
let pin_set = -gain_ac - 25
set pin_first = "$&pin_set"
alter vlvl dc = $&pin_set
let tend = 3n
stop when time > $&tend
tran 0.5p 400n 0 0.5p

* kind of level: 0 small signal, 1 detector, 2 scan, 3 settled
* A failed meas keeps its old value, so each starts from a sentinel that
* the post script refuses.
let long_window   = 100/60.5e9
let short_window  = 20/60.5e9
let det_window    = 50/60.5e9
let detector_hold = 5n
let scan_hold     = 0.6n
let settled_hold  = 4n
let levels_max    = 32
let scan_max      = 7
let settled_max   = 12
let pin_set = $pin_first
let gain_ac = $gain_ac_text
let target = gain_ac - 1
let kind     = vector(32)*0 - 1
let pin_dbm  = vector(32)*0
let t_end    = vector(32)*0
let window   = vector(32)*0
let sin_last = vector(32)*0
let cos_last = vector(32)*0
let sin_prev = vector(32)*0
let cos_prev = vector(32)*0
let pin_last = vector(32)*0
let icc_last = vector(32)*0
let icc_prev = vector(32)*0
let vce_last = vector(32)*0
let det_last = vector(32)*0
let det_prev = vector(32)*0
let det_first = vector(32)*0
let gain_seen = vector(32)*0
let phase = 0
let detector_step = 0
let scan_count = 0
let settled_count = 0
let n = 0
while n lt levels_max
  let tnow = time[length(time) - 1]
  if phase eq 2
    let w = short_window
  else
    let w = long_window
  end
  let t2 = tnow
  let t1 = t2 - w
  let t0 = t1 - w
  let m_sl = 1e30
  let m_cl = 1e30
  let m_sp = 1e30
  let m_cp = 1e30
  let m_pin = 1e30
  let m_il = 1e30
  let m_ip = 1e30
  let m_vce = 1e30
  let m_dl = 1e30
  let m_dp = 1e30
  let m_df = 1e30
  meas tran m_sl avg v(msin) from=$&t1 to=$&t2
  meas tran m_cl avg v(mcos) from=$&t1 to=$&t2
  meas tran m_pin avg v(mpin) from=$&t1 to=$&t2
  meas tran m_il avg v.xsup.vcc#branch from=$&t1 to=$&t2
  meas tran m_vce max v(mvce) from=$&t1 to=$&t2
  let d1 = t2 - det_window
  let d0 = d1 - det_window
  let dm = d0 - det_window
  meas tran m_dl avg v(mdet) from=$&d1 to=$&t2
  let held_level = (phase eq 1) + (phase eq 3)
  if held_level
    meas tran m_sp avg v(msin) from=$&t0 to=$&t1
    meas tran m_cp avg v(mcos) from=$&t0 to=$&t1
    meas tran m_ip avg v.xsup.vcc#branch from=$&t0 to=$&t1
    meas tran m_dp avg v(mdet) from=$&d0 to=$&d1
    meas tran m_df avg v(mdet) from=$&dm to=$&d0
  end
  let kind[n] = phase
  let pin_dbm[n] = pin_set
  let t_end[n] = t2
  let window[n] = w
  let sin_last[n] = m_sl
  let cos_last[n] = m_cl
  let sin_prev[n] = m_sp
  let cos_prev[n] = m_cp
  let pin_last[n] = m_pin
  let icc_last[n] = -m_il
  let icc_prev[n] = -m_ip
  let vce_last[n] = m_vce
  let det_last[n] = m_dl
  let det_prev[n] = m_dp
  let det_first[n] = m_df
  let gain_now = db(2*sqrt(m_sl^2 + m_cl^2)) + 10 - pin_set
  let gain_seen[n] = gain_now
  let n = n + 1

  * next level
  let done = 0
  if phase eq 0
    let phase = 1
    let pin_set = -4 - gain_ac
    let hold = detector_hold
  else
    if phase eq 3
      let settled_count = settled_count + 1
      * the first level at or under the 1 dB line brackets the crossing
      if gain_now le target
        let done = 1
      end
      if settled_count ge settled_max
        let done = 1
      end
      let pin_set = pin_set + 1
    else
      * detector levels and scan, both climbing until the gain is 1 dB down
      let gain_before = gain_seen[n - 2]
      if gain_before le target
        let done = 1
      end
      if gain_now le target
        let pin_before = pin_dbm[n - 2]
        let fraction = (gain_before - target)/(gain_before - gain_now)
        let estimate = pin_before + fraction*(pin_set - pin_before)
        let phase = 3
        let pin_set = estimate - 1.5
        let hold = settled_hold
      else
        if phase eq 1
          let detector_step = detector_step + 1
          let pin_set = pin_set + 4
          if detector_step ge 2
            let phase = 2
            let pin_set = pin_set - 2
            let hold = scan_hold
          end
        else
          let scan_count = scan_count + 1
          let pin_set = pin_set + 2
          if scan_count ge scan_max
            let phase = 3
            let pin_set = pin_set - 3.5
            let hold = settled_hold
          end
        end
      end
    end
  end
  if done
    break
  end
  if n ge levels_max
    break
  end
  alter vlvl dc = $&pin_set
  let tend = tnow + hold
  delete all
  stop when time > $&tend
  resume
end

* ----------------------------------------------------------------------------
* Stage currents
* ----------------------------------------------------------------------------
let idrv = -i(l.xdut.xamp.xld.l1)
let iout = -i(l.xdut.xamp.xlc.l1)
let drv_dc = vector(32)*0
let out_dc = vector(32)*0
let k = 0
while k lt n
  let t2 = t_end[k]
  let t1 = t2 - window[k]
  let m_a = 1e30
  let m_d = 1e30
  meas tran m_a avg idrv from=$&t1 to=$&t2
  meas tran m_d avg iout from=$&t1 to=$&t2
  let drv_dc[k] = m_a
  let out_dc[k] = m_d
  let k = k + 1
end

let m_vcc = 1e30
let t2 = t_end[n - 1]
meas tran m_vcc avg v(xsup.vccs) from=0 to=$&t2
let vcc_volts = vector(32)*0 + m_vcc
let gain_ref = vector(32)*0 + gain_ac
let det_spacing = vector(32)*0 + det_window
let step = vector(32)
setscale step
wrdata compression.txt kind pin_dbm t_end window sin_last cos_last sin_prev cos_prev pin_last icc_last icc_prev vce_last det_last det_prev det_first drv_dc out_dc vcc_volts gain_ref det_spacing
.endc
.end
