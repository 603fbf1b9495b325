caepa60 whole macro with the test logic acting
* ----------------------------------------------------------------------------
* macro.sp  three drive steps, one window reading at each
* ----------------------------------------------------------------------------
* The small-signal gain at each corner sets the lower two steps, so RFOUT
* lands near -11 and -1.5 dBm. The top step is full drive, 3 dB above the
* typical input P1dB. Gains and levels come from macro_drive.inc.
*
* TCLK runs at 1 GHz, so one reading of 17 cycles fits a step of 23 ns. The
* test logic closes timing at 1 GHz in its flow. The high tap is selected
* three cycles ahead of its first sample, and the deck prints how long
* before that sample the comparator settled (settle_margin_ns) at each
* step's own overdrive.
*
* Each step leads its reading by 2 ns. The first counted sample of the low
* tap is taken 5.3 ns into the step and the middle one of five, which
* decides, 7.3 ns in. The DET pins settle with a time constant near 3.3 ns
* at slow_hot, and the step from -11 to -1.5 dBm crosses the low tap at
* 55 % of its change, 2.8 ns in. The supply power is read 16.75 ns into the top
* step. Read 30 ns into a 38 ns step it was still to drift by 0.006 % at
* tt, and 19 ns in by 0.09 %, against the row's 0.5 %.
*
* The supply power is averaged over two windows of 2 ns, 121 carrier cycles
* and two TCLK cycles each, that end 0.4 ns before SEL falls. The logic's
* outputs move 0.9 ns after a TCLK edge, its flow's bound for TAP_SEL at the
* slow corner: SEL rises 0.9 ns after the 7th edge and falls 0.9 ns after
* the 14th, and FLAG moves 0.9 ns after the 17th. Inside the windows the
* test logic only counts, because an output's load would otherwise draw its
* charge from VDD in one window and not the other.
*
* An AC analysis ahead of the transient would start a second Icarus instance
* in the same process, which hung one corner, so the gain is read at the
* lowest step.
.include cells/amplifier.spice
.include cells/caepa60.spice
.include benches/fixture.inc
.include benches/testlogic.inc
.include benches/macro_drive.inc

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

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
.param lead     = 2n
.param step     = {lead + 21n}
.param second   = {step}
.param third    = {2*step}

* drive, each step ramped over 20 cycles
.func emf(dbm) { 2*sqrt(2*50*1e-3*pwr(10, dbm/10)) }
.func drive(dbm) { emf(dbm - gain_db({vdd})) }
.func ramp(t0) { min(max((time - t0)/0.33n, 0), 1) }
bamp  amp 0 v = drive(step1_dbm)*ramp(0)
+             + (drive(step2_dbm) - drive(step1_dbm))*ramp(second)
+             + (emf(full_dbm) - drive(step2_dbm))*ramp(third)
brf   rfs 0 v = v(amp)*sin(2*pi*60.5e9*time)
rsrc  rfs rfin 50
bgain gain_used 0 v = gain_db({vdd})

* test clock at 1 GHz with 100 ps edges, rising at 0.25 ns + k ns
* TEST_EN rises 0.6 ns after the start of each step, between two TCLK edges,
* and the reading ends at the 17th edge after it. FLAG is read 2.8 ns later,
* 0.2 ns before TEST_EN falls, which leaves its buffer 0.9 ns past the 0.9 ns
* of the logic and the 1.0 ns that it takes to charge the 1 pF pin at
* slow_cold.
vclk  clks 0 pulse(0 {vdd_aux} 0.25n 100p 100p 0.4n 1n)
rclk  clks tclk 50
ven   ens 0 pwl(0 0 {lead + 0.6n} 0 {lead + 0.7n} {vdd_aux}
+               {lead + 20.25n} {vdd_aux} {lead + 20.35n} 0
+               {second + lead + 0.6n} 0 {second + lead + 0.7n} {vdd_aux}
+               {second + lead + 20.25n} {vdd_aux} {second + lead + 20.35n} 0
+               {third + lead + 0.6n} 0 {third + lead + 0.7n} {vdd_aux}
+               {third + lead + 20.25n} {vdd_aux} {third + lead + 20.35n} 0)
ren   ens test_en 50

* quadrature mixers for the output fundamental
bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)

.control
set wr_singlescale
set wr_vecnames
* ngspice lowers the truncation-error factor trtol from 7 to 1 for the
* whole circuit once an XSPICE device is present; xtrtol sets it for this
* deck. In runs at commit 148833f, the trapezoidal rule with xtrtol at 15
* and steps of at most 1 ps took 905 s of CPU a run at the four corners,
* against 1403 s at tt with xtrtol at 7 and 30 to 50 minutes with gear, and
* read the same codes, the gain within 0.05 dB and the supply power within
* 0.06 % of xtrtol at 7. xtrtol at 30 stopped in every run on a time step
* too small where the test logic's first SEL edge begins (10.7 ns in at
* tt). Such a stop follows a breakpoint while the output reference sits in
* quasi-saturation, and a given netlist and seed always run the same way;
* the design notes ("Stops on a time step too small") have the cause.
* Steps of at most 1.5 or 2 ps took as long as 1 ps.
* The design notes ("CPU time of a whole run") have the runs.
set xtrtol=15
option method=trap

save v(msin) v(mcos) v(flag0) v(flag1) v(amp) v(vdd) v(sel) v(cmp) v(gain_used)
save v(xsup.vccs) v(xsup.vdds) v.xsup.vcc#branch v.xsup.vdd#branch
tran 0.5p 69n 0 1p
let mpwr = -(v(xsup.vccs)*v.xsup.vcc#branch + v(xsup.vdds)*v.xsup.vdd#branch)
let m_vdd = 1e30
let m_gain = 1e30
meas tran m_vdd avg v(vdd) from=0 to=69n
meas tran m_gain find v(gain_used) at=1n
let half = m_vdd/2

* Each reading starts at its step's lead. Output power is taken over the
* 100 cycles before the FLAG read, supply power over the 2 ns windows, and
* the comparator's settling from the rise of SEL to the 10th TCLK edge,
* where the first high-tap sample is taken.
let window = 100/60.5e9
let swindow = 2n
let starts = vector(3)
let starts[0] = 2n
let starts[1] = 25n
let starts[2] = 48n
let reads = starts + 20.05n
let sin_out = vector(3)
let cos_out = vector(3)
let flag1_v = vector(3)
let flag0_v = vector(3)
let avail = vector(3)
let supply_last = vector(3)
let supply_prev = vector(3)
let settle = vector(3)
let k = 0
while k lt 3
  let t2 = reads[k]
  let t1 = t2 - window
  let s2 = starts[k] + 14.75n
  let s1 = s2 - swindow
  let s0 = s1 - swindow
  let capture = starts[k] + 10.25n
  let from_sel = starts[k] + 7n
  let m_s = 1e30
  let m_c = 1e30
  let m_f1 = 1e30
  let m_f0 = 1e30
  let m_a = 1e30
  let m_pl = 1e30
  let m_pp = 1e30
  let m_sel = 1e30
  let m_cmp = 1e30
  meas tran m_s avg v(msin) from=$&t1 to=$&t2
  meas tran m_c avg v(mcos) from=$&t1 to=$&t2
  meas tran m_f1 find v(flag1) at=$&t2
  meas tran m_f0 find v(flag0) at=$&t2
  meas tran m_a find v(amp) at=$&t2
  meas tran m_pl avg mpwr from=$&s1 to=$&s2
  meas tran m_pp avg mpwr from=$&s0 to=$&s1
  meas tran m_sel when v(sel)=$&half rise=1 from=$&from_sel to=$&capture
  meas tran m_cmp find v(cmp) at=$&capture

  * last moment the comparator sat on the other side of its final level
  let final_high = m_cmp gt half
  let apart = abs((v(cmp) gt half) - final_high)
  let late = vecmax(time*apart*(time ge m_sel)*(time le capture))
  if late lt m_sel
    let late = m_sel
  end
  let settle[k] = capture - late
  if m_sel gt 1e29
    let settle[k] = 1e30
  end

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
let gain_used = vector(3)*0 + m_gain
setscale reads
wrdata macro.txt sin_out cos_out flag1_v flag0_v avail supply_last supply_prev settle logic_vdd gain_used
.endc
.end
