caepa60 whole macro with the test logic acting
* ----------------------------------------------------------------------------
* macro.sp  three drive steps, one window reading at each
* ----------------------------------------------------------------------------
* The small-signal gain at each corner sets the lower two steps, so RFOUT
* lands near -11 and -1.5 dBm. The top step is full drive, 3 dB above the
* typical input P1dB. Gains and levels come from macro_drive.inc.
*
* TCLK runs at 1 GHz and TEST_EN rises once, 0.6 ns in, between two TCLK
* edges. The first reading ends at the 13th edge after it, and the test
* logic then reads again every 11 cycles, so three readings take 38 ns. The
* test logic closes timing at 1 GHz in its flow. The high tap is selected
* three cycles ahead of its first sample, and the deck prints how long before
* that sample the comparator settled (settle_margin_ns) at each step's own
* overdrive.
*
* Reading k samples the low tap on the edges at 3.25 to 5.25 ns past 11k ns
* and the high tap on those at 8.25 to 10.25 ns, and FLAG moves 0.9 ns after
* the edge at 13.25 ns. The second step starts at 5.5 ns, once the first
* reading's low-tap samples are in, so that its level holds 8.75 ns before
* its own reading's first low-tap sample (the DET pins settle with 3.3 ns at
* slow_hot). Its rise stays under the high tap, so the first reading's
* high-tap samples read below either way. The top step starts at 21.5 ns,
* once the second reading's high-tap samples are in, and its level holds
* 8.75 ns before its own first high-tap sample.
*
* Each step's output power is read over the 100 cycles before the next step
* starts, or before the top step's high-tap samples end, and the half
* carrier over the same 50 of its own cycles. The supply power at
* the top step is averaged over two windows of 2 ns, 121 carrier cycles and
* two TCLK cycles each, that end at the same time, between SEL's rise and
* fall, where the test logic only counts, because an output's load would
* otherwise draw its charge from VDD in one window and not the other. The
* logic's outputs move 0.9 ns after a TCLK edge, its flow's bound for
* TAP_SEL at the slow corner. FLAG is read 2.8 ns after the edge that loads
* it, which leaves its buffer 0.9 ns past the 0.9 ns of the logic and the
* 1.0 ns that it takes to charge the 1 pF pin at slow_cold.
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
.param second   = 5.5n
.param third    = 21.5n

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
vclk  clks 0 pulse(0 {vdd_aux} 0.25n 100p 100p 0.4n 1n)
rclk  clks tclk 50
ven   ens 0 pwl(0 0 0.6n 0 0.7n {vdd_aux})
ren   ens test_en 50

* quadrature mixers for the output fundamental and the half carrier
bsin  msin 0 v = v(rfout)*sin(2*pi*60.5e9*time)
bcos  mcos 0 v = v(rfout)*cos(2*pi*60.5e9*time)
bhsin mhsin 0 v = v(rfout)*sin(pi*60.5e9*time)
bhcos mhcos 0 v = v(rfout)*cos(pi*60.5e9*time)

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
* Steps of at most 1.5 or 2 ps took as long as 1 ps, since the error
* control sets the step there. In design runs at tt on the netlist of
* commit d04435a, steps of at most 0.9 ps took 7 % fewer Newton iterations
* than 1 ps, because hardly a step is then rejected, and reltol 3e-4 took
* 22 % fewer than 1e-4. Together they read the gain within 0.02 dB and the
* supply power within 0.12 %. The design notes ("CPU time of a whole run")
* have the runs.
set xtrtol=15
option method=trap reltol=3e-4

save v(msin) v(mcos) v(mhsin) v(mhcos) v(flag0) v(flag1) v(amp) v(vdd) v(sel) v(cmp) v(gain_used)
save v(xsup.vccs) v(xsup.vdds) v.xsup.vcc#branch v.xsup.vdd#branch
tran 0.5p 38.1n 0 0.9p
let mpwr = -(v(xsup.vccs)*v.xsup.vcc#branch + v(xsup.vdds)*v.xsup.vdd#branch)
let m_vdd = 1e30
let m_gain = 1e30
meas tran m_vdd avg v(vdd) from=0 to=38.1n
meas tran m_gain find v(gain_used) at=1n
let half = m_vdd/2

* Each reading k has its phase 0 end at 3.25 ns + 11k ns. Output power is
* taken over the 100 cycles that end 0.1 ns before the next step, or at
* 32.4 ns for the top step, FLAG 2.8 ns after the edge that loads it, and
* the comparator's settling from the rise of SEL to the first counted
* high-tap sample.
let window = 100/60.5e9
let swindow = 2n
let phases = vector(3)*11n + 2.25n
let reads = phases + 13.8n
let ends = vector(3)
let ends[0] = 5.4n
let ends[1] = 21.4n
let ends[2] = 32.4n
let sin_out = vector(3)
let cos_out = vector(3)
let sin_half = vector(3)
let cos_half = vector(3)
let flag1_v = vector(3)
let flag0_v = vector(3)
let avail = vector(3)
let supply_last = vector(3)
let supply_prev = vector(3)
let settle = vector(3)
let k = 0
while k lt 3
  let t2 = ends[k]
  let t1 = t2 - window
  let flag_at = reads[k]
  let s2 = t2
  let s1 = s2 - swindow
  let s0 = s1 - swindow
  let capture = phases[k] + 6n
  let from_sel = phases[k] + 2.75n
  let m_s = 1e30
  let m_c = 1e30
  let m_hs = 1e30
  let m_hc = 1e30
  let m_f1 = 1e30
  let m_f0 = 1e30
  let m_a = 1e30
  let m_pl = 1e30
  let m_pp = 1e30
  let m_sel = 1e30
  let m_cmp = 1e30
  meas tran m_s avg v(msin) from=$&t1 to=$&t2
  meas tran m_c avg v(mcos) from=$&t1 to=$&t2
  meas tran m_hs avg v(mhsin) from=$&t1 to=$&t2
  meas tran m_hc avg v(mhcos) from=$&t1 to=$&t2
  meas tran m_f1 find v(flag1) at=$&flag_at
  meas tran m_f0 find v(flag0) at=$&flag_at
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
  let sin_half[k] = m_hs
  let cos_half[k] = m_hc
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
wrdata macro.txt sin_out cos_out sin_half cos_half flag1_v flag0_v avail supply_last supply_prev settle logic_vdd gain_used
.endc
.end
