caepa60 output block, short compression sweep with the drawn output stage
* ----------------------------------------------------------------------------
* block_output.sp  P1dB of the RF chain with the drawn output stage
* ----------------------------------------------------------------------------
* The output stage is the extracted layout, and so are its neighbours, the
* driver and the bias generator, because the coils are tuned for the
* extracted core: with the schematic driver the same sweep read 0.7 dB lower
* at slow_hot. The coils and the detector are schematics. The sweep starts where the AC gain
* would give -6 dBm out and climbs in 1 dB steps until the gain has fallen
* 1 dB under the AC gain. Each level is held 1 ns, so the devices'
* self-heating does not settle: the figure is that of a fast sweep, and the
* settled P1dB is the whole macro's compression row. At tt, holds of 0.5, 2
* and 5 ns gave the same P1dB within 0.01 dB.
.include cells/coil.spice
.include cells/detector.spice
.include cells/amplifier.spice
.include benches/fixture.inc

* Trapezoidal steps of at most 0.5 ps and reltol 3e-4, as in the
* compression bench: gear at 1 ps read the small-signal gain about 0.4 dB
* low and P1dB with it.
.options method=trap reltol=3e-4

xamp  rfin rfout vcc vdd 0 iref vb_drv vb_drv vb_out vb_out amplifier
xsup  vcc vdd iref 0 supplies
rload rfout 0 50

* the detector tap loads RFOUT as in the macro
xdet  rfout det_p det_n vdd 0 detector
rdp   det_p 0 100k
rdn   det_n 0 100k

* drive, available power in dBm set by the sweep, each change smoothed
* over 0.1 ns
vlvl  lvls 0 dc -60
rlvl  lvls lvl 1k
clvl  lvl 0 100f
bamp  amp 0 v = sqrt(0.4*pwr(10, v(lvl)/10))
brf   rfe 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfe rfs dc 0 ac 1
rsrc  rfs rfin 50

* quadrature products of the output, averaged over whole cycles by meas
bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)

.save v(rfout) v(msin) v(mcos)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain
ac lin 1 60.5e9 60.5e9
let gain_ac = db(2*v(rfout))
set gain_text = "$&gain_ac"

* small-signal level, 25 dB under the sweep's start
* Its transient gain must agree with the AC gain before the compression
* point, which is referred to the AC gain, can be trusted.
let pin_small = -gain_ac - 31
alter vlvl dc = $&pin_small
stop when time > 1n
tran 0.5p 100n 0 0.5p

* A failed meas keeps its old value, so each starts from a sentinel that
* the post script refuses.
let tnow = time[length(time) - 1]
let t1 = tnow - 20/60.5e9
let m_s = 1e30
let m_c = 1e30
meas tran m_s avg v(msin) from=$&t1 to=$&tnow
meas tran m_c avg v(mcos) from=$&t1 to=$&tnow
let gain_ac = $gain_text
let gain_small = db(2*sqrt(m_s^2 + m_c^2)) + 10 + gain_ac + 31
set small_text = "$&gain_small"

* sweep
let pin_set = -gain_ac - 6
set pin_text = "$&pin_set"
alter vlvl dc = $&pin_set
let tend = tnow + 1n
delete all
stop when time > $&tend
resume

let gain_ac = $gain_text
let pin_set = $pin_text
let target = gain_ac - 1
let window = 20/60.5e9
let hold = 1n
let levels_max = 20
let pin_dbm = vector(20)*0
let sin_last = vector(20)*0 + 1e30
let cos_last = vector(20)*0 + 1e30
let used = vector(20)*0
let n = 0
while n lt levels_max
  let tnow = time[length(time) - 1]
  let t1 = tnow - window
  let m_s = 1e30
  let m_c = 1e30
  meas tran m_s avg v(msin) from=$&t1 to=$&tnow
  meas tran m_c avg v(mcos) from=$&t1 to=$&tnow
  let pin_dbm[n] = pin_set
  let sin_last[n] = m_s
  let cos_last[n] = m_c
  let used[n] = 1
  let gain_now = db(2*sqrt(m_s^2 + m_c^2)) + 10 - pin_set
  let n = n + 1
  if gain_now le target
    break
  end
  if n ge levels_max
    break
  end
  let pin_set = pin_set + 1
  alter vlvl dc = $&pin_set
  let tend = tnow + hold
  delete all
  stop when time > $&tend
  resume
end

let gain_ref = vector(20)*0 + gain_ac
let gain_small = vector(20)*0 + $small_text
let level = vector(20)
setscale level
wrdata block_output.txt used pin_dbm sin_last cos_last gain_ref gain_small
.endc
.end
