caepa60 whole macro with the test logic acting
* ----------------------------------------------------------------------------
* macro.sp  three drive steps, one window reading at each
* ----------------------------------------------------------------------------
* The small-signal gain at each corner sets the lower two steps, so RFOUT
* lands near -11 and -1.5 dBm. The top step is full drive, 3 dB above the
* typical input P1dB, and is held long enough to settle thermally before
* the supply power is read.
*
* The supply power is averaged over two windows of 2 ns, 121 carrier
* cycles and one TCLK cycle each, that end 30.3 ns into the top step. In
* them the test logic only counts: SEL last moved at the 8th TCLK edge and
* FLAG moves at the 17th, whose 1 pF loads would otherwise draw their
* charge from VDD in one window and not the other.
*
* The gains are typed in from the sparams bench (tt 15.8, slow_hot 10.5,
* slow_cold 14.6, fast_cold 20.9 dB) and the corner is told apart by
* temperature and supply. An AC analysis ahead of the transient would start
* a second Icarus instance in the same process, which hung one corner.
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

* drive, three steps of 38 ns, each ramped over 20 cycles
.param full_dbm = -8.1
.func gss() { temper > 60 ? 10.5 : (temper < -20 ? ({vdd} > 1.2 ? 20.9 : 14.6) : 15.8) }
.func emf(dbm) { 2*sqrt(2*50*1e-3*pwr(10, dbm/10)) }
.func ramp(t0) { min(max((time - t0)/0.33n, 0), 1) }
bamp  amp 0 v = emf(-11 - gss())*ramp(0)
+             + (emf(-1.5 - gss()) - emf(-11 - gss()))*ramp(38n)
+             + (emf(full_dbm) - emf(-1.5 - gss()))*ramp(76n)
brf   rfs 0 v = v(amp)*sin(2*pi*60.5e9*time)
rsrc  rfs rfin 50

* test clock at 500 MHz and TEST_EN pulsed at each step, 100 ps edges
* TEST_EN rises 1 ns into each step, and the reading ends at the 17th
* TCLK edge after it, 34.5 ns into the step. FLAG is read 2.8 ns later,
* 0.2 ns before TEST_EN falls, which leaves its buffer 1.8 ns past the
* 1.0 ns that it takes to charge the 1 pF pin at slow_cold.
vclk  clks 0 pulse(0 {vdd_aux} 0.5n 100p 100p 0.9n 2n)
rclk  clks tclk 50
ven   ens 0 pwl(0 0 1n 0 1.1n {vdd_aux} 37.5n {vdd_aux} 37.6n 0
+               39n 0 39.1n {vdd_aux} 75.5n {vdd_aux} 75.6n 0
+               77n 0 77.1n {vdd_aux} 113.5n {vdd_aux} 113.6n 0)
ren   ens test_en 50

* quadrature mixers for the output fundamental
bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)

.control
set wr_singlescale
set wr_vecnames
* ngspice lowers the truncation-error factor trtol from 7 to 1 for the
* whole circuit once an XSPICE device is present, which made this deck
* take 27 s per simulated ns against 14 s for the compression bench.
* xtrtol keeps the time-step control that every other bench runs with.
set xtrtol=7

save v(msin) v(mcos) v(flag0) v(flag1) v(amp) v(vdd)
save v(xsup.vccs) v(xsup.vdds) v.xsup.vcc#branch v.xsup.vdd#branch
tran 0.5p 114n 0 1p
let mpwr = -(v(xsup.vccs)*v.xsup.vcc#branch + v(xsup.vdds)*v.xsup.vdd#branch)
let m_vdd = 1e30
meas tran m_vdd avg v(vdd) from=0 to=114n

* output power over the 100 cycles before each FLAG read, supply power over
* two 2 ns windows of each step that end 30.3 ns into it
let window = 100/60.5e9
let swindow = 2n
let reads = vector(3)
let reads[0] = 37.3n
let reads[1] = 75.3n
let reads[2] = 113.3n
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
  let s2 = k*38n + 30.3n
  let s1 = s2 - swindow
  let s0 = s1 - swindow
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
  meas tran m_pl avg mpwr from=$&s1 to=$&s2
  meas tran m_pp avg mpwr from=$&s0 to=$&s1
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
