caepa60 compression at 60.5 GHz
* ----------------------------------------------------------------------------
* compression.sp  drive sweep held to thermal steady state
* ----------------------------------------------------------------------------
.include cells/amplifier.spice
.include cells/caepa60.spice
.include benches/fixture.inc

xdut  rfin rfout vcc vdd 0 iref det_p det_n sel selb cmp caepa60
xsup  vcc vdd iref 0 supplies
xpin  det_p det_n sel selb cmp vdd 0 pins
rload rfout 0 50

* drive levels
* Available power -25, -22, -19 dBm for 4 ns each, then -16 to 0 dBm in
* 2 dB steps for 7 ns each (1.3 thermal time constants of the output
* devices, the rest of the drift is extrapolated). Each step ramps over 20
* carrier cycles.
vamp  amp 0 pwl(
+ 0 0 0.3306n 0.03557
+ 4.0000n 0.03557 4.3306n 0.05024
+ 8.0000n 0.05024 8.3306n 0.07096
+ 12.0000n 0.07096 12.3306n 0.10024
+ 19.0000n 0.10024 19.3306n 0.12619
+ 26.0000n 0.12619 26.3306n 0.15887
+ 33.0000n 0.15887 33.3306n 0.20000
+ 40.0000n 0.20000 40.3306n 0.25179
+ 47.0000n 0.25179 47.3306n 0.31698
+ 54.0000n 0.31698 54.3306n 0.39905
+ 61.0000n 0.39905 61.3306n 0.50238
+ 68.0000n 0.50238 68.3306n 0.63246
+ 75.0000n 0.63246 )
brf   rfs 0 v = v(amp)*sin(2*pi*60.5e9*time)
rsrc  rfs rfin 50

* quadrature mixers and products, averaged over whole cycles by meas
bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)
bpin  mpin 0 v = v(rfin)*(v(rfs) - v(rfin))/50
bvce  mvce 0 v = v(xdut.xamp.oc) - v(xdut.xamp.oe)

.control
set wr_singlescale
set wr_vecnames
let levels = vector(12)
let levels[0] = -25
let levels[1] = -22
let levels[2] = -19
let levels[3] = -16
let levels[4] = -14
let levels[5] = -12
let levels[6] = -10
let levels[7] = -8
let levels[8] = -6
let levels[9] = -4
let levels[10] = -2
let levels[11] = 0
let ends = vector(12)
let ends[0] = 4n
let ends[1] = 8n
let ends[2] = 12n
let k = 3
while k lt 12
  let ends[k] = 12n + (k - 2)*7n
  let k = k + 1
end

tran 1p 75n 0 1p

* two windows of 100 cycles at the end of each level
* A failed meas keeps its old value, so each starts from a sentinel that
* the post script refuses.
let window = 100/60.5e9
let sin_last = vector(12)
let cos_last = vector(12)
let sin_prev = vector(12)
let cos_prev = vector(12)
let pin_last = vector(12)
let icc_last = vector(12)
let icc_prev = vector(12)
let vce_last = vector(12)
let k = 0
while k lt 12
  let t2 = ends[k]
  let t1 = t2 - window
  let t0 = t1 - window
  let m_sl = 1e30
  let m_cl = 1e30
  let m_sp = 1e30
  let m_cp = 1e30
  let m_pin = 1e30
  let m_il = 1e30
  let m_ip = 1e30
  let m_vce = 1e30
  meas tran m_sl avg v(msin) from=$&t1 to=$&t2
  meas tran m_cl avg v(mcos) from=$&t1 to=$&t2
  meas tran m_sp avg v(msin) from=$&t0 to=$&t1
  meas tran m_cp avg v(mcos) from=$&t0 to=$&t1
  meas tran m_pin avg v(mpin) from=$&t1 to=$&t2
  meas tran m_il avg v.xsup.vcc#branch from=$&t1 to=$&t2
  meas tran m_ip avg v.xsup.vcc#branch from=$&t0 to=$&t1
  meas tran m_vce max v(mvce) from=$&t1 to=$&t2
  let sin_last[k] = m_sl
  let cos_last[k] = m_cl
  let sin_prev[k] = m_sp
  let cos_prev[k] = m_cp
  let pin_last[k] = m_pin
  let icc_last[k] = -m_il
  let icc_prev[k] = -m_ip
  let vce_last[k] = m_vce
  let k = k + 1
end
let m_vcc = 1e30
meas tran m_vcc avg v(xsup.vccs) from=0 to=75n
let vcc_volts = vector(12)*0 + m_vcc
setscale levels
wrdata compression.txt sin_last cos_last sin_prev cos_prev pin_last icc_last icc_prev vce_last vcc_volts
.endc
.end
