caepa60 whole macro with the test logic acting
* ----------------------------------------------------------------------------
* macro.sp  three drive steps, one window reading at each
* ----------------------------------------------------------------------------
* The small-signal gain at this corner sets the lower two steps, so RFOUT
* lands near -11 and -1.5 dBm. The top step is full drive, 3 dB above the
* typical input P1dB, and is held long enough to settle thermally before
* the supply power is read.
.include cells/amplifier.spice
.include cells/caepa60.spice
.include benches/fixture.inc
.include benches/testlogic.inc

xdut  rfin rfout vcc vdd 0 iref det_p det_n sel selb cmp caepa60
xsup  vcc vdd iref 0 supplies
xlog  tclk test_en cmp sel selb flag0 flag1 vdd 0 testlogic

* pin loads
rload rfout 0 50
rdp   det_p 0 100k
cdp   det_p 0 1p
rdn   det_n 0 100k
cdn   det_n 0 1p
cfl0  flag0 0 1p
cfl1  flag1 0 1p

* drive, three steps of 42 ns ramped over 20 cycles
vamp  amp 0 pwl(0 0 0.33n 0.02 42n 0.02 42.33n 0.06 84n 0.06 84.33n 0.3 130n 0.3)
brf   rfs 0 v = v(amp)*sin(2*pi*60.5e9*time)
vac   rfs rfsa dc 0 ac 1
rsrc  rfsa rfin 50

* test clock at 500 MHz and TEST_EN pulsed at each step, 100 ps edges
vclk  clks 0 pulse(0 {vdd_aux} 0.5n 100p 100p 0.9n 2n)
rclk  clks tclk 50
ven   ens 0 pwl(0 0 4n 0 4.1n {vdd_aux} 41n {vdd_aux} 41.1n 0
+               46n 0 46.1n {vdd_aux} 83n {vdd_aux} 83.1n 0
+               92n 0 92.1n {vdd_aux} 129n {vdd_aux} 129.1n 0)
ren   ens test_en 50

* quadrature mixers for the output fundamental
bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)

.control
set wr_singlescale
set wr_vecnames

* small-signal gain with 50 ohm on both sides
ac lin 1 60.5e9 60.5e9
let gss = 4*mag(v(rfout))^2
let gss_db = 10*log10(gss)
echo "gain_ss_db = $&gss_db"

* step amplitudes, EMF of a 50 ohm source for the target output power
let p1 = 1e-3*10^((-11 - gss_db)/10)
let p2 = 1e-3*10^((-1.5 - gss_db)/10)
let a1 = 2*sqrt(2*50*p1)
let a2 = 2*sqrt(2*50*p2)
* Full drive is -8.1 dBm available, 3 dB above the typical input P1dB of
* -11.1 dBm (compression at tt).
let a3 = 2*sqrt(2*50*1e-3*10^(-8.1/10))

* The PWL is altered in place, because a reset restarts the co-simulated
* logic, and Icarus then hung in some mismatch samples.
alter @vamp[pwl] = [ 0 0 0.33n $&a1 42n $&a1 42.33n $&a2 84n $&a2 84.33n $&a3 130n $&a3 ]

save v(msin) v(mcos) v(flag0) v(flag1) v(amp) v(vdd)
save v(xsup.vccs) v(xsup.vdds) v.xsup.vcc#branch v.xsup.vdd#branch
tran 0.5p 130n 0 1p
let mpwr = -(v(xsup.vccs)*v.xsup.vcc#branch + v(xsup.vdds)*v.xsup.vdd#branch)
let m_vdd = 1e30
meas tran m_vdd avg v(vdd) from=0 to=130n

* windows of 100 cycles before each FLAG read, and one more at the top step
let window = 100/60.5e9
let reads = vector(3)
let reads[0] = 40n
let reads[1] = 82n
let reads[2] = 128n
let sin_out = vector(3)
let cos_out = vector(3)
let flag1_v = vector(3)
let flag0_v = vector(3)
let avail = vector(3)
let supply_last = vector(3)
let supply_prev = vector(3)
let k = 0
while k lt 3
  let t2 = reads[k]
  let t1 = t2 - window
  let t0 = t1 - window
  let m_s = 1e30
  let m_c = 1e30
  let m_f1 = 1e30
  let m_f0 = 1e30
  let m_a = 1e30
  let m_pl = 1e30
  let m_pp = 1e30
  meas tran m_s avg v(msin) from=$&t1 to=$&t2
  meas tran m_c avg v(mcos) from=$&t1 to=$&t2
  meas tran m_f1 find v(flag1) at=$&t2
  meas tran m_f0 find v(flag0) at=$&t2
  meas tran m_a find v(amp) at=$&t2
  meas tran m_pl avg mpwr from=$&t1 to=$&t2
  meas tran m_pp avg mpwr from=$&t0 to=$&t1
  let sin_out[k] = m_s
  let cos_out[k] = m_c
  let flag1_v[k] = m_f1
  let flag0_v[k] = m_f0
  let avail[k] = m_a
  let supply_last[k] = m_pl
  let supply_prev[k] = m_pp
  let k = k + 1
end
let logic_vdd = vector(3)*0 + m_vdd
setscale reads
wrdata macro.txt sin_out cos_out flag1_v flag0_v avail supply_last supply_prev logic_vdd
.endc
.end
