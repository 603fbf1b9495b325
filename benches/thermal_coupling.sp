caepa60 output reference heated by the output pair
* ----------------------------------------------------------------------------
* thermal_coupling.sp  output reference coupled to the output pair's heat
* ----------------------------------------------------------------------------
* Run from the repository root, one corner at a time (tt, slow_hot or
* fast_cold), by removing that corner's tag from its lines:
*
*   sed 's/^\*slow_hot //' benches/thermal_coupling.sp | ngspice -b
*
* doc/thermal_coupling.txt was made by
*
*   for corner in tt slow_hot fast_cold; do sed "s/^\*$corner //" benches/thermal_coupling.sp | ngspice -b; done | sed -n 's/^table //p' | awk '!seen[$0]++' | column -t
*
* with its first line added. The deck loads the kit's models and OSDI
* libraries itself, so it needs no .spiceinit.

* ----------------------------------------------------------------------------
* Corners
* ----------------------------------------------------------------------------
*tt        .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
*tt        .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
*tt        .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib   res_typ
*tt        .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib   cap_typ
*tt        .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib   hbt_typ
*tt        .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib   dio_tt
*tt        .temp 27
*tt        .param vdd = 1.2  vdd_aux = 1.2

*slow_hot  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
*slow_hot  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
*slow_hot  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib   res_wcs
*slow_hot  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib   cap_wcs
*slow_hot  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib   hbt_wcs
*slow_hot  .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib   dio_ss
*slow_hot  .temp 105
*slow_hot  .param vdd = 1.08 vdd_aux = 1.08

*fast_cold .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
*fast_cold .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
*fast_cold .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib   res_bcs
*fast_cold .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib   cap_bcs
*fast_cold .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib   hbt_bcs
*fast_cold .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib   dio_ff
*fast_cold .temp -40
*fast_cold .param vdd = 1.32 vdd_aux = 1.32

* Trapezoidal steps of at most 0.5 ps keep the small-signal gain within
* 0.1 dB of the AC gain.
.option reltol=1e-3 method=trap

.include cells/driver.spice
.include cells/coil.spice
.include benches/fixture.inc

* ----------------------------------------------------------------------------
* Cells with thermal nodes
* ----------------------------------------------------------------------------
* Copies of cells/output.spice and cells/bias.spice in which xq1, xq2 and
* xqro are npn13G2_5t, so that their thermal nodes (temperature rise in K
* as a voltage) reach the level above. The copies must follow any edit of
* the cells.

.subckt output_thermal in bl br c cf e t o m rfout vcc vbias gnd heat1 heat2

* interstage
xcis  in bl cap_cmim w=9.95u l=9.95u
xcret br  brs cap_cmim w=36u l=36u
xrret brs gnd gnd rppd w=57.5u l=0.5u
xrbl  vbias br gnd rppd w=2u l=0.9u

* amplifying devices
xq1   c bl e gnd heat1 npn13G2_5t Nx=10
xq2   c bl e gnd heat2 npn13G2_5t Nx=10

* collector feed
xrf   vcc cf gnd rppd w=15u l=0.5u
xcfd  cf  gnd cap_cmim w=36u l=36u
xcf   cf cfs cap_cmim w=58u l=58u
xrcf  cfs gnd gnd rppd w=92u l=0.5u

* harmonic trap and output match
xct   c t cap_cmim w=3.11u l=3.11u
xco   o gnd cap_cmim w=5.11u l=5.11u
xcb   m rfout cap_cmim w=10.6u l=10.6u
.ends output_thermal

.subckt bias_thermal iref vb_drv vs_drv vb_out vs_out vdd gnd heat_ref

* IREF input and mirror
xmn0  iref iref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.4u ps=21.4u
xmn1  pg   iref gnd gnd sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.4u ps=21.4u
xmp0  pg     pg vdd vdd sg13_lv_pmos w=20u  l=1u ng=4  ad=6.8p  as=6.8p  pd=42.8u ps=42.8u
xmp1  cro    pg vdd vdd sg13_lv_pmos w=180u l=1u ng=36 ad=61.2p as=61.2p pd=381u  ps=381u
xmp2  crd    pg vdd vdd sg13_lv_pmos w=120u l=1u ng=24 ad=40.8p as=40.8p pd=245u  ps=245u
xmp3  vb_out pg vdd vdd sg13_lv_pmos w=80u  l=1u ng=16 ad=27.2p as=27.2p pd=171u  ps=171u
xmp4  vb_drv pg vdd vdd sg13_lv_pmos w=40u  l=1u ng=8  ad=13.6p as=13.6p pd=85.6u ps=85.6u

* output-stage reference
xqro  cro bro gnd gnd heat_ref npn13G2_5t Nx=1
xrbo  vs_out bro gnd rppd w=0.5u l=5.5u
xmho  gnd cro vb_out vb_out sg13_lv_pmos w=80u l=0.13u ng=16 ad=27.2p as=27.2p pd=171u ps=171u
xcco  cro gnd cap_cmim w=51u l=51u
xcbo  vb_out gnd cap_cmim w=26u l=26u

* driver reference
xqrd  crd brd gnd gnd npn13G2 Nx=1
xrbd  vs_drv brd gnd rppd w=0.5u l=5.5u
xmhd  gnd crd vb_drv vb_drv sg13_lv_pmos w=80u l=0.13u ng=16 ad=27.2p as=27.2p pd=171u ps=171u
xccd  crd gnd cap_cmim w=51u l=51u
xcbd  vb_drv gnd cap_cmim w=26u l=26u
.ends bias_thermal

* RF chain as in cells/amplifier.spice, senses joined to their lines
.subckt amplifier_thermal rfin rfout vcc vdd gnd iref heat1 heat2 heat_ref
xbias iref vb_drv vb_drv vb_out vb_out vdd gnd heat_ref bias_thermal

xdrv  rfin db dbr dc dcf dd vcc vb_drv gnd driver
xlin  db dbr coil l=0 wire=45
xld   dc dcf coil l=0 wire=40
xldm  dd gnd coil l=100p wire=20

xout  dc ob obr oc ocf oe ot oo om rfout vcc vb_out gnd heat1 heat2 output_thermal
xlis  ob obr coil l=40p wire=40
xlc   oc ocf coil l=30p wire=20
xle   oe gnd coil l=3p wire=5
xlt   ot gnd coil l=105p wire=10
xlo   oc oo coil l=26p wire=44
xlm   oo om coil l=0 wire=6

cwdc  dc gnd 4f
cwoc  oc gnd 5f
.ends amplifier_thermal

* ----------------------------------------------------------------------------
* Thermal coupling
* ----------------------------------------------------------------------------
* The silicon between the output pair and xqro is modelled as a mutual
* thermal resistance, the spreading resistance of a point source on a
* half-space, 1/(2 pi k r), with k = 148 W/(m K) and r the drawn
* centre-to-centre spacing in the core cell. Each output device's
* dissipation is taken from its own thermal node as V(heat)/Rth and fed to
* the reference's node scaled by Rmutual/Rth_ref, so the reference warms by
* Rmutual times that dissipation. These transconductances carry heat
* between thermal nodes and no electrical signal.
*
* The spacings are emitter centre to centre, xqro to xq1 and to xq2, in the
* core cell drawn by layout/draw_core.py. They give 43.6 and 22.4 K/W,
* against the model's own Rth of 1430 K/W for each output device and
* 11350 K/W for xqro. k is held at its 300 K value, as the model holds its
* own Rth over temperature.
.param k_si      = 148
.param spacing_1 = 24.69u
.param spacing_2 = 48.04u

* own Rth, as rth of the kit's npn13G2 model
.param rth_out   = {3.26e3*(4/10)**0.9}
.param rth_ref   = {3.26e3*(4/1)**0.9}
.param rmutual_1 = {1/(2*3.14159265*k_si*spacing_1)}
.param rmutual_2 = {1/(2*3.14159265*k_si*spacing_2)}

gheat1 0 heat_ref heat1 0 {rmutual_1/(rth_out*rth_ref)}
gheat2 0 heat_ref heat2 0 {rmutual_2/(rth_out*rth_ref)}

* ----------------------------------------------------------------------------
* Testbench
* ----------------------------------------------------------------------------
xdut  rfin rfout vcc vdd 0 iref heat1 heat2 heat_ref amplifier_thermal
xsup  vcc vdd iref 0 supplies
rload rfout 0 50

* 60.5 GHz generator, available power in dBm set by vlvl, ramped over 20
* cycles
vlvl  lvl 0 dc -60
brf   rfe 0 v = sqrt(0.4*pwr(10, v(lvl)/10))*min(1, time*60.5e9/20)*sin(2*pi*60.5e9*time)
vac   rfe rfs dc 0 ac 1
rsrc  rfs rfin 50

.save v(rfout) v(heat1) v(heat2) v(heat_ref) l.xdut.xlc.l1#branch

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1

* corner name and drive near its P1dB (dBm available)
*tt        set corner = tt        drive = -11
*slow_hot  set corner = slow_hot  drive = -9
*fast_cold set corner = fast_cold drive = -14

* ----------------------------------------------------------------------------
* Runs without and with the coupling
* ----------------------------------------------------------------------------
* Each reading averages 100 carrier cycles. The drift columns compare the
* last reading with one taken 5 ns earlier, as a check that the thermal
* nodes have settled.
let coupling_1 = @gheat1[gain]
let coupling_2 = @gheat2[gain]
let window     = 100/60.5e9
let hold       = 20n
let span       = 5n
let tstop      = hold + 20/60.5e9

echo "table corner coupling out_idle_ma dt_out_idle_k dt_ref_idle_k gain_db pin_dbm pout_dbm compression_db out_drive_ma dt_ref_drive_k pout_drift_db out_drift_pct"
foreach scale 0 1
  let gain_1 = coupling_1*$scale
  let gain_2 = coupling_2*$scale
  alter gheat1 gain = $&gain_1
  alter gheat2 gain = $&gain_2
  set coupling = off
  if $scale > 0
    set coupling = on
  end

  * idle point and small-signal gain
  alter vlvl dc = -60
  op
  let idle   = -1e3*l.xdut.xlc.l1#branch
  let dt_out = v(heat1)
  let dt_ref = v(heat_ref)
  set idle_text   = "$&idle"
  set dt_out_text = "$&dt_out"
  set dt_ref_text = "$&dt_ref"
  ac lin 1 60.5e9 60.5e9
  let gain = db(2*v(rfout))
  set gain_text = "$&gain"

  * drive near P1dB
  alter vlvl dc = $drive
  tran 0.5p $&tstop 0 0.5p
  let phase     = 2*pi*60.5e9*time
  let mix_sin   = v(rfout)*sin(phase)
  let mix_cos   = v(rfout)*cos(phase)
  let collector = -1e3*l.xdut.xlc.l1#branch
  let late_end    = tstop
  let late_start  = tstop - window
  let early_end   = tstop - span
  let early_start = early_end - window
  meas tran sin_late   avg mix_sin      from=$&late_start    to=$&late_end
  meas tran cos_late   avg mix_cos      from=$&late_start    to=$&late_end
  meas tran dc_late    avg collector    from=$&late_start    to=$&late_end
  meas tran ref_late   avg v(heat_ref)  from=$&late_start    to=$&late_end
  meas tran sin_early  avg mix_sin      from=$&early_start   to=$&early_end
  meas tran cos_early  avg mix_cos      from=$&early_start   to=$&early_end
  meas tran dc_early   avg collector    from=$&early_start   to=$&early_end

  * table row, rounded
  let pout        = db(2*sqrt(sin_late^2 + cos_late^2)) + 10
  let pout_early  = db(2*sqrt(sin_early^2 + cos_early^2)) + 10
  let gain        = $gain_text
  let compression = gain - (pout - $drive)
  let pout_drift  = floor(1000*(pout - pout_early) + 0.5)/1000
  let dc_drift    = floor(10000*(dc_late - dc_early)/dc_late + 0.5)/100
  let compression = floor(100*compression + 0.5)/100
  let pout        = floor(100*pout + 0.5)/100
  let gain        = floor(100*gain + 0.5)/100
  let idle        = floor(100*$idle_text + 0.5)/100
  let dt_out      = floor(10*$dt_out_text + 0.5)/10
  let dt_ref      = floor(100*$dt_ref_text + 0.5)/100
  let dc_late     = floor(100*dc_late + 0.5)/100
  let ref_late    = floor(100*ref_late + 0.5)/100
  echo "table $corner $coupling $&idle $&dt_out $&dt_ref $&gain $drive $&pout $&compression $&dc_late $&ref_late $&pout_drift $&dc_drift"
  destroy all
end
.endc
.end
