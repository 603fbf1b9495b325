caepa60 detector reading and window edges against output power at 60.5 GHz
* ----------------------------------------------------------------------------
* detector.sp  drive steps at RFOUT, waveforms for the table and the edges
* ----------------------------------------------------------------------------
* Nine steps from -5 to +3 dBm at RFOUT, 1 dB apart, the judged range and
* no more. Each step is held until its reading settles (below), and
* detector_post.py carries the reading of each step to its end value from
* the last three windows of 60 cycles, as the compression bench does. The
* reading settles with a time constant near 2.2 ns at tt and 3.3 ns at
* slow_hot.
*
* Trapezoidal steps of 3 ps (5.5 a cycle) and a reltol of 1e-3. At tt they
* read each level within 0.8 % of 1.5 ps steps, and in 58 % of their CPU
* time. Gear's method at 1.5 ps, the earlier setting, damped the carrier and
* read 1.6 % low; trapezoidal steps of 4 ps read the +2 dBm level 7 % low.
* The typical table is made with the same settings.
.include benches/fixture.inc

.param ramp = {20/60.5e9}

* ----------------------------------------------------------------------------
* Drive stand-in: a 50 ohm source into RFOUT and the detector, 50 ohm load.
* Swap this part for the whole macro driven at RFIN. The tran part of the
* deck reads only rfout, det_p, det_n and the taps; the RFOUT load figures
* use rfsa and hold only for this stand-in. The output power at RFOUT is
* set in dBm by vlvl, each change smoothed over 0.1 ns, and the carrier
* ramps up over its first 20 cycles.
* ----------------------------------------------------------------------------
vlvl  lvls 0 dc -5
rlvl  lvls lvl 1k
clvl  lvl 0 100f
bamp  amp 0 v = 2*sqrt(0.1*pwr(10, v(lvl)/10))*min(time/{ramp}, 1)
brf   rfs 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfs rfsa dc 0 ac 1
rsrc  rfsa rfout 50
rload rfout 0 50
xdet  rfout det_p det_n vdd 0 detector
bdet  mdet 0 v = v(det_p) - v(det_n)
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

* ----------------------------------------------------------------------------
* Drive steps
* ----------------------------------------------------------------------------
* Each level is held until its reading has settled, so the holds follow
* each corner's own time constant. Every nanosecond past the first three,
* the last three windows of 60 cycles are taken. The level ends once they
* move as one pole of at most 4 ns and the part still to come is under a
* fiftieth of the reading, about a fifth of the change that 1 dB makes,
* which the post then takes out by the same extrapolation. A level that
* has not settled after hold_max is marked, and the post refuses the run.
option reltol=1e-3 method=trap
save v(rfout) v(det_p) v(det_n) v(xthr.tlo) v(xthr.thi) v(mdet)
stop when time > 3n
tran 3p 400n 0 3p

let levels    = 9
let window    = 60/60.5e9
let hold_min  = 3n
let hold_step = 1n
let hold_max  = 24n
let ratio_max = exp(-window/4n)
let share_max = 0.02
let step_end  = vector(9)*0
let settled   = vector(9)*0
let level     = 0
let start     = 0
while level lt levels
  let tnow = time[length(time) - 1]
  let t3 = tnow
  let t2 = t3 - window
  let t1 = t2 - window
  let t0 = t1 - window
  let m_w1 = 1e30
  let m_w2 = 1e30
  let m_w3 = 1e30
  meas tran m_w1 avg v(mdet) from=$&t0 to=$&t1
  meas tran m_w2 avg v(mdet) from=$&t1 to=$&t2
  meas tran m_w3 avg v(mdet) from=$&t2 to=$&t3
  let done = 0
  let early = m_w2 - m_w1
  let late = m_w3 - m_w2
  if late eq 0
    let done = 1
  end
  if early*late gt 0
    let ratio = late/early
    if ratio le ratio_max
      let still = abs(late*ratio/(1 - ratio))
      if still le share_max*abs(m_w3)
        let done = 1
      end
    end
  end
  if tnow - start ge hold_max - 1p
    let done = 1
    let settled[level] = -1
  end
  if (m_w1 gt 1e29) | (m_w2 gt 1e29) | (m_w3 gt 1e29)
    let done = 1
    let settled[level] = -2
  end
  if done
    let step_end[level] = tnow
    if settled[level] eq 0
      let settled[level] = 1
    end
    let level = level + 1
    let start = tnow
    let tend = tnow + hold_min
    if level lt levels
      let next_dbm = level - 5
      alter vlvl dc = $&next_dbm
    end
  else
    let tend = tnow + hold_step
  end
  if level lt levels
    delete all
    stop when time > $&tend
    resume
  end
end
wrdata detector.txt v(rfout) v(det_p) v(det_n) v(xthr.tlo) v(xthr.thi)

let nominal_dbm = vector(9) - 5
setscale nominal_dbm
wrdata detector_steps.txt step_end settled
.endc
.end
