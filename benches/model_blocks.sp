caepa60 model blocks, AM-AM and supply current of the driver and the output stage apart
* ----------------------------------------------------------------------------
* model_blocks.sp  drive sweep of both stages between their neighbours
* ----------------------------------------------------------------------------
* benches/model.py puts its includes in place of the setup field, as in
* model_sparams.sp, and adds the networks driver_load and output_source,
* which present the neighbour's impedance at the carrier and its harmonics,
* and the parameters emf_ratio, emf_phase (radians) and emf_degrees.
*
* The driver works into driver_load. The output stage is driven through
* output_source from an EMF emf_ratio times that of the 50 ohm source at
* RFIN and emf_phase ahead of it, the driver's open-circuit voltage in small
* signal, so both stages reach their compression within one sweep. The
* stages share the bias generator and the supply, as in the macro, and
* couple through them by about 0.5 %. The output stage is therefore driven
* in the phase that the driver would give it, in the transient and in the
* AC analysis alike: driven in phase with the driver instead, the driver's
* AC gain read 0.09 dB high at tt.
*
* Each level is held 0.6 ns and read over its last 12 cycles: a 1 dB step
* settles within 0.01 dB by then. The levels climb in 1 dB steps, so the
* bias lines and the devices' heating follow the drive as in a slow sweep;
* the first level after the small-signal one only brings the sweep up.
* Trapezoidal steps of at most 0.5 ps, as in the compression bench.
@SETUP@
.options method=trap

xamp  rfin dc oin rfout vcc vdd 0 iref vb_drv vb_drv vb_out vb_out amplifier_split
xsup  vcc vdd iref 0 supplies
xdet  rfout det_p det_n vdd 0 detector
rdp   det_p 0 100k
cdp   det_p 0 1p
rdn   det_n 0 100k
cdn   det_n 0 1p
rload rfout 0 50

* driver load, DC blocked
cblk  dc dl 10n
xzl   dl 0 driver_load

* drive, available power in dBm set by the sweep, each change smoothed
* over 0.1 ns
vlvl  lvls 0 dc -60
rlvl  lvls lvl 1k
clvl  lvl 0 100f
bamp  amp 0 v = sqrt(0.4*pwr(10, v(lvl)/10))
brf   rfe 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfe rfs dc 0 ac 1
rsrc  rfs rfin 50
bemf  oe 0 v = {emf_ratio}*v(amp)*sin(2*pi*60.5e9*time + {emf_phase})
vac2  oe oes dc 0 ac {emf_ratio} {emf_degrees}
xzs   oes ois output_source

* input current of the output stage, for its input impedance under drive
vmi   ois oin 0

* quadrature products, averaged over whole cycles by meas
bds   mds 0 v = v(dl)*sin(2*pi*60.5e9*time)
bdc   mdc 0 v = v(dl)*cos(2*pi*60.5e9*time)
bis   mis 0 v = v(oin)*sin(2*pi*60.5e9*time)
bic   mic 0 v = v(oin)*cos(2*pi*60.5e9*time)
bjs   mjs 0 v = i(vmi)*sin(2*pi*60.5e9*time)
bjc   mjc 0 v = i(vmi)*cos(2*pi*60.5e9*time)
bos   mos 0 v = v(rfout)*sin(2*pi*60.5e9*time)
boc   moc 0 v = v(rfout)*cos(2*pi*60.5e9*time)

.save v(dl) v(oin) v(rfout) v(mds) v(mdc) v(mis) v(mic) v(mjs) v(mjc) v(mos) v(moc)
.save i(l.xamp.xld.l1) i(l.xamp.xlc.l1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ----------------------------------------------------------------------------
* Small-signal gains of this deck
* ----------------------------------------------------------------------------
ac lin 1 60.5e9 60.5e9
let driver_ac = mag(v(dl))
let output_ac = mag(v(rfout))/mag(v(oin))
set driver_ac_text = "$&driver_ac"
set output_ac_text = "$&output_ac"

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
alter vlvl dc = @FIRST@
stop when time > 0.6n
tran 0.5p 100n 0 0.5p

@LEVELS@
let window = 12/60.5e9
let hold = 0.6n

* A failed meas keeps its old value, so each starts from a sentinel that
* the script refuses.
let pin_dbm = vector(@COUNT@)*0
let t_end   = vector(@COUNT@)*0
let drv_sin = vector(@COUNT@)*0 + 1e30
let drv_cos = vector(@COUNT@)*0 + 1e30
let in_sin  = vector(@COUNT@)*0 + 1e30
let in_cos  = vector(@COUNT@)*0 + 1e30
let cur_sin = vector(@COUNT@)*0 + 1e30
let cur_cos = vector(@COUNT@)*0 + 1e30
let out_sin = vector(@COUNT@)*0 + 1e30
let out_cos = vector(@COUNT@)*0 + 1e30
let drv_dc  = vector(@COUNT@)*0 + 1e30
let out_dc  = vector(@COUNT@)*0 + 1e30
let n = 0
while n lt @COUNT@
  let tnow = time[length(time) - 1]
  let t1 = tnow - window
  let m_ds = 1e30
  let m_dc = 1e30
  let m_is = 1e30
  let m_ic = 1e30
  let m_js = 1e30
  let m_jc = 1e30
  let m_os = 1e30
  let m_oc = 1e30
  let m_id = 1e30
  let m_io = 1e30
  meas tran m_ds avg v(mds) from=$&t1 to=$&tnow
  meas tran m_dc avg v(mdc) from=$&t1 to=$&tnow
  meas tran m_is avg v(mis) from=$&t1 to=$&tnow
  meas tran m_ic avg v(mic) from=$&t1 to=$&tnow
  meas tran m_js avg v(mjs) from=$&t1 to=$&tnow
  meas tran m_jc avg v(mjc) from=$&t1 to=$&tnow
  meas tran m_os avg v(mos) from=$&t1 to=$&tnow
  meas tran m_oc avg v(moc) from=$&t1 to=$&tnow
  meas tran m_id avg i(l.xamp.xld.l1) from=$&t1 to=$&tnow
  meas tran m_io avg i(l.xamp.xlc.l1) from=$&t1 to=$&tnow
  let pin_dbm[n] = level[n]
  let t_end[n] = tnow
  let drv_sin[n] = m_ds
  let drv_cos[n] = m_dc
  let in_sin[n] = m_is
  let in_cos[n] = m_ic
  let cur_sin[n] = m_js
  let cur_cos[n] = m_jc
  let out_sin[n] = m_os
  let out_cos[n] = m_oc
  let drv_dc[n] = -m_id
  let out_dc[n] = -m_io
  let n = n + 1
  if n ge @COUNT@
    break
  end
  let next = level[n]
  alter vlvl dc = $&next
  let tend = tnow + hold
  delete all
  stop when time > $&tend
  resume
end

let driver_ac = vector(@COUNT@)*0 + $driver_ac_text
let output_ac = vector(@COUNT@)*0 + $output_ac_text
let step = vector(@COUNT@)
setscale step
wrdata model_blocks.txt pin_dbm t_end drv_sin drv_cos in_sin in_cos cur_sin cur_cos out_sin out_cos drv_dc out_dc driver_ac output_ac
.endc
.end
