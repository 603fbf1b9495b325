caepa60 bias helper loops, loop gain and phase margin
* ----------------------------------------------------------------------------
* biasloop.sp  helper loops broken at the reference sense
* ----------------------------------------------------------------------------
* The RF stages and their coils load the bias lines as in the macro.
* Each loop is broken between its line and its reference's sense input by a
* probe of a series voltage and a shunt current (Tian), both AC, one at a
* time. The loop gain T gives the phase margin at |T| = 1.
.include benches/fixture.inc

.param vac_out = 0 iac_out = 0 vac_drv = 0 iac_drv = 0

* RF chain with its coils, both loops open at the references' sense
.include cells/amplifier.spice
xamp  rfin rfout vcc vdd 0 iref vb_drv vs_drv vb_out vs_out amplifier
xsup  vcc vdd iref 0 supplies
rin   rfin 0 50
rout  rfout 0 50

* probes
vpo   vs_out vb_out dc 0 ac {vac_out}
ipo   0 vs_out dc 0 ac {iac_out}
vpd   vs_drv vb_drv dc 0 ac {vac_drv}
ipd   0 vs_drv dc 0 ac {iac_drv}

.control
* output loop: voltage then current injection
alterparam vac_out = 1
reset
ac dec 40 1e5 1e11
let vx = v(vs_out)
let ix = vpo#branch
alterparam vac_out = 0
alterparam iac_out = 1
reset
ac dec 40 1e5 1e11
let t = -1/(1 - 1/(2*(ac1.ix*v(vs_out) - ac1.vx*vpo#branch) + ac1.vx + vpo#branch))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let m_f = 1e30
let m_p = 1e30
meas ac m_f when tmag=1 fall=1
meas ac m_p find tph when tmag=1 fall=1
let unity_out = m_f
let margin_out = 180 + m_p
let dc_out = tmag[0]

* driver loop
alterparam iac_out = 0
alterparam vac_drv = 1
reset
ac dec 40 1e5 1e11
let vx = v(vs_drv)
let ix = vpd#branch
alterparam vac_drv = 0
alterparam iac_drv = 1
reset
ac dec 40 1e5 1e11
let t = -1/(1 - 1/(2*(ac3.ix*v(vs_drv) - ac3.vx*vpd#branch) + ac3.vx + vpd#branch))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let m_f = 1e30
let m_p = 1e30
meas ac m_f when tmag=1 fall=1
meas ac m_p find tph when tmag=1 fall=1
let unity_drv = m_f
let margin_drv = 180 + m_p
let dc_drv = tmag[0]

* A failed meas leaves its sentinel, which no margin survives.
let worst = ac2.margin_out
if margin_drv lt worst
  let worst = margin_drv
end
if ac2.unity_out gt 1e29 or unity_drv gt 1e29
  let worst = -1e30
end
echo "dc_gain_out = $&ac2.dc_out"
echo "dc_gain_drv = $&dc_drv"
echo "unity_out_hz = $&ac2.unity_out"
echo "unity_drv_hz = $&unity_drv"
echo "margin_out_deg = $&ac2.margin_out"
echo "margin_drv_deg = $&margin_drv"
echo "phase_margin_deg = $&worst"
.endc
.end
