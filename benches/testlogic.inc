* ----------------------------------------------------------------------------
* testlogic.inc  test logic in d_cosim with kit cell pins
* ----------------------------------------------------------------------------
* The sg13g2_* cells are not defined here, because signoff supplies them from
* the kit's transistor-level netlist. A plain ngspice run must include
* libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice itself.
*
* build/rtl/caepa60_test.vvp comes from `make rtl-cosim`. signoff refuses a
* deck whose vvp file is missing, but plain ngspice only warns and holds every
* logic output low.
*
* The bridge thresholds and the output level follow the corner's vdd_aux.

.subckt testlogic tclk test_en cmp sel selb flag0 flag1 vdd gnd

* ---------------------------------------------------------------- input pins
xbuf_tclk  tclk_in  tclk     vdd gnd  sg13g2_buf_1
xbuf_en    en_in    test_en  vdd gnd  sg13g2_buf_1
xbuf_cmp   cmp_in   cmp      vdd gnd  sg13g2_buf_1

* Pin loads of the routed logic (make flow), with their wires
* one clock-tree buffer
cload_tclk  tclk_in  gnd  10f
* reset pins of the enable synchroniser
cload_en    en_in    gnd  4f
* the comparator synchroniser's first stage
cload_cmp   cmp_in   gnd  4f

* -------------------------------------------------------------------- logic
* Bit order follows the port order of caepa60_test, with flag[1] ahead of
* flag[0]. The output delay is the flow's bound from the TCLK pin to
* TAP_SEL at the slow corner with its derate (0.815 ns to TAP_SEL and
* 0.869 ns to FLAG in the routed logic), taken at every corner because it is
* the late case for the comparator's settling. The dac bridge drives its
* outputs from node 0, not from gnd.
aadc    [%vd(tclk_in gnd) %vd(en_in gnd) %vd(cmp_in gnd)]
+       [d_tclk d_en d_cmp]  testlogic_adc
alogic  [d_tclk d_en d_cmp]  [d_sel d_flag1 d_flag0]  testlogic_cosim
adac    [d_sel d_flag1 d_flag0]  [sel_out flag1_out flag0_out]  testlogic_dac

.model testlogic_adc adc_bridge
+   in_low     = {vdd_aux / 2}
+   in_high    = {vdd_aux / 2}
+   rise_delay = 10p
+   fall_delay = 10p
.model testlogic_cosim d_cosim
+   simulation = "ivlng"
+   sim_args   = ["$ROOT/build/rtl/caepa60_test.vvp"]
+   delay      = 900p
.model testlogic_dac dac_bridge
+   out_low    = 0
+   out_high   = {vdd_aux}
+   out_undef  = {vdd_aux / 2}
+   t_rise     = 50p
+   t_fall     = 50p

* --------------------------------------------------------------- output pins
xbuf_sel    sel    sel_out    vdd gnd  sg13g2_buf_2
xinv_selb   selb   sel_out    vdd gnd  sg13g2_inv_2
* FLAG pins carry 1 pF of tester load. In a transient of the kit cells
* alone into 1 pF (MOS at ss, -40 C, 1.08 V; a design run, not kept as a
* bench) a buf_2 took 3.8 ns to reach 80 % of VDD and a buf_8 1.0 ns.
xbuf_flag1  flag1  flag1_out  vdd gnd  sg13g2_buf_8
xbuf_flag0  flag0  flag0_out  vdd gnd  sg13g2_buf_8

.ends testlogic
