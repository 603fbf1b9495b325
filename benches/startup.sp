caepa60 start-up on a slow supply ramp
* ----------------------------------------------------------------------------
* startup.sp  bias start-up, both power-up orders
* ----------------------------------------------------------------------------
* Each order runs once. Supplies ramp over 10 us. With the supplies first,
* IREF rises at 12 us; with IREF first, the supplies start at 2 us. IREF is
* removed at 30 us to read the current of the unbiased stages.
.include cells/amplifier.spice
.include cells/caepa60.spice

.param sup_start = 0
.param ref_start = 12u

xdut  rfin rfout vcc vdd 0 iref det_p det_n sel selb cmp caepa60

* supplies through the bond wire
vcc   vccs 0 pwl(0 0 {sup_start + 1n} 0 {sup_start + 10u} {vdd})
lcc   vccs vccl 0.5n
rcc   vccl vcc 0.1
vdd   vdds 0 pwl(0 0 {sup_start + 1n} 0 {sup_start + 10u} {vdd_aux})
ldd   vdds vddl 0.5n
rdd   vddl vdd 0.1

* reference current, 100 kohm across the source
iref  0 iref pwl(0 0 {ref_start + 1n} 0 {ref_start + 1u} 100u 30u 100u 31u 0)
rref  iref 0 100k

* RF ports and pin loads
rin   rfin 0 50
rout  rfout 0 50
rdp   det_p 0 100k
cdp   det_p 0 1p
rdn   det_n 0 100k
cdn   det_n 0 1p
xtie  sel vdd 0 sg13g2_tielo
xinv  selb sel vdd 0 sg13g2_inv_1
xbuf  cmpbuf cmp vdd 0 sg13g2_buf_1

* Every node is kept, so that the post script can judge the gate of each
* sg13_lv device in the netlist, kit cells included.
* Stage currents are read in the collector coils, because the devices are
* renamed once a drawn stage is extracted.
.save all

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supplies first, then IREF first
tran 20n 40u 0 20n
wrdata startup_nodes_supplies_first.txt all
let drv = -i(l.xdut.xamp.xld.l1)
let out = -i(l.xdut.xamp.xlc.l1)
let m_dn = 1e30
let m_on = 1e30
let m_df = 1e30
let m_of = 1e30
meas tran m_dn find drv at=28u
meas tran m_on find out at=28u
meas tran m_df find drv at=40u
meas tran m_of find out at=40u

alterparam sup_start = 2u
alterparam ref_start = 0
reset
tran 20n 40u 0 20n
wrdata startup_nodes_iref_first.txt all
let drv = -i(l.xdut.xamp.xld.l1)
let out = -i(l.xdut.xamp.xlc.l1)
let m_dn = 1e30
let m_on = 1e30
let m_df = 1e30
let m_of = 1e30
meas tran m_dn find drv at=28u
meas tran m_on find out at=28u
meas tran m_df find drv at=40u
meas tran m_of find out at=40u

* one row for each order
let order = vector(2)
let drv_on = vector(2)
let out_on = vector(2)
let drv_off = vector(2)
let out_off = vector(2)
let drv_on[0] = tran1.m_dn
let out_on[0] = tran1.m_on
let drv_off[0] = tran1.m_df
let out_off[0] = tran1.m_of
let drv_on[1] = tran2.m_dn
let out_on[1] = tran2.m_on
let drv_off[1] = tran2.m_df
let out_off[1] = tran2.m_of
setscale order
wrdata startup.txt drv_on out_on drv_off out_off
.endc
.end
