caepa60 bias block, stage currents after a slow supply ramp
* ----------------------------------------------------------------------------
* block_bias.sp  RF stage currents against their references after start-up
* ----------------------------------------------------------------------------
* The bias generator is the extracted layout; the RF stages and coils are
* their schematics. IREF is present from the start and both supplies ramp
* over 10 us. Each stage's current for one emitter is read against the
* current of its one-emitter reference 5 us after the ramp. The emitter
* counts below are those of cells/driver.spice (12) and cells/output.spice
* (20). Each reference's own current is read against its share of IREF,
* six and nine times 100 uA in cells/bias.spice, since a mirror that fails
* moves a reference and its stage together and leaves their ratio alone.
.include cells/coil.spice
.include cells/driver.spice
.include cells/output.spice
.include cells/amplifier.spice

xamp  rfin rfout vcc vdd 0 iref vb_drv vb_drv vb_out vb_out amplifier

* supplies through the bond wire
vcc   vccs 0 pwl(0 0 1n 0 10u {vdd})
lcc   vccs vccl 0.5n
rcc   vccl vcc 0.1
vdd   vdds 0 pwl(0 0 1n 0 10u {vdd_aux})
ldd   vdds vddl 0.5n
rdd   vddl vdd 0.1

* reference current, 100 kohm across the source
iref  0 iref 100u
rref  iref 0 100k

rin   rfin 0 50
rout  rfout 0 50

.save @q.xamp.xdrv.xq1.qnpn13g2[ic] @q.xamp.xdrv.xq2.qnpn13g2[ic]
.save @q.xamp.xout.xq1.qnpn13g2[ic] @q.xamp.xout.xq2.qnpn13g2[ic]
.save @q.xamp.xbias.xqrd.qnpn13g2[ic] @q.xamp.xbias.xqro.qnpn13g2[ic]

.control
set num_threads=1
tran 20n 15u 0 20n
let drv = (@q.xamp.xdrv.xq1.qnpn13g2[ic] + @q.xamp.xdrv.xq2.qnpn13g2[ic])/12
let out = (@q.xamp.xout.xq1.qnpn13g2[ic] + @q.xamp.xout.xq2.qnpn13g2[ic])/20
let m_drv = 1e30
let m_out = 1e30
let m_refd = 1e30
let m_refo = 1e30
meas tran m_drv find drv at=15u
meas tran m_out find out at=15u
meas tran m_refd find @q.xamp.xbias.xqrd.qnpn13g2[ic] at=15u
meas tran m_refo find @q.xamp.xbias.xqro.qnpn13g2[ic] at=15u

* each ratio, then the one farthest from 1; two failed meas would divide to
* 1, so any sentinel makes the figure fail
let driver_ratio = m_drv/m_refd
let output_ratio = m_out/m_refo
let iq_ratio = driver_ratio
if abs(log10(output_ratio)) gt abs(log10(driver_ratio))
  let iq_ratio = output_ratio
end
if vecmax(abs(m_drv)) ge 1e29
  let iq_ratio = 1e30
end
if vecmax(abs(m_out)) ge 1e29
  let iq_ratio = 1e30
end
if vecmax(abs(m_refd)) ge 1e29
  let iq_ratio = 1e30
end
if vecmax(abs(m_refo)) ge 1e29
  let iq_ratio = 1e30
end
print driver_ratio
print output_ratio
print iq_ratio

* each reference against its share of IREF, the one farthest from 1
let driver_reference = m_refd/600u
let output_reference = m_refo/900u
let ref_ratio = driver_reference
if abs(log10(output_reference)) gt abs(log10(driver_reference))
  let ref_ratio = output_reference
end
if vecmax(abs(m_refd)) ge 1e29
  let ref_ratio = 1e30
end
if vecmax(abs(m_refo)) ge 1e29
  let ref_ratio = 1e30
end
print driver_reference
print output_reference
print ref_ratio
.endc
.end
