test logic in d_cosim behind kit cells, between and above readings
* ----------------------------------------------------------------------------
* logic_cosim.sp  test logic co-simulation with kit cell pins
* ----------------------------------------------------------------------------

.include testlogic.inc

* ------------------------------------------------------------------ supplies
vvdd   vdd_source  0       {vdd_aux}
lvdd   vdd_source  vdd_l   0.5n
rvdd   vdd_l       vdd     0.1

* ---------------------------------------------------------------- test pins
vtclk  tclk_source  0  pulse(0 {vdd_aux} 0.5n 100p 100p 0.4n 1n)
rtclk  tclk_source  tclk  50
ven    en_source    0  pwl(0 0 4n 0 4.1n {vdd_aux})
ren    en_source    test_en  50
* TCLK runs at 1 GHz, as in the macro bench. TEST_EN rises between the TCLK
* edges at 3.55 and 4.55 ns, so the high tap is selected from the 5th edge
* after it (8.55 ns) to the 10th (13.55 ns). The comparator answers as for a
* reading between the taps until the 13th edge, and as for one above both
* afterwards.
vcmp   cmp_source   0  pwl(0 {vdd_aux} 10.5n {vdd_aux} 10.6n 0 16.5n 0 16.6n {vdd_aux})
rcmp   cmp_source   cmp  1k

* -------------------------------------------------------------- test logic
xlogic tclk test_en cmp sel selb flag0 flag1 vdd 0 testlogic

* --------------------------------------------------------------------- loads
cflag0  flag0  0  1p
cflag1  flag1  0  1p
* Transmission gate gates of the threshold string, estimate
csel    sel    0  20f
cselb   selb   0  20f

.control
set num_threads=1
save v(vdd) v(flag0) v(flag1) v(sel) v(selb)
tran 5p 40n

* FLAG takes the first result at the 13th edge (16.55 ns) and the second at
* the 24th (27.55 ns). A failed meas keeps the value set here and stops the
* run.
let vdd_level    = -1
let flag1_within = -1
let flag0_within = -1
let flag1_above  = -1
let flag0_above  = -1
meas tran vdd_level    find v(vdd)   at=25n
meas tran flag1_within find v(flag1) at=25n
meas tran flag0_within find v(flag0) at=25n
meas tran flag1_above  find v(flag1) at=36n
meas tran flag0_above  find v(flag0) at=36n
let failed = (vdd_level lt -0.5) or (flag1_within lt -0.5) or (flag0_within lt -0.5)
let failed = failed or (flag1_above lt -0.5) or (flag0_above lt -0.5)
if failed
  echo "error: a FLAG measurement failed"
  quit 1
end

let half   = vdd_level / 2
let within = (flag1_within gt half) and (flag0_within lt half)
let above  = (flag1_above gt half) and (flag0_above gt half)
echo "flag_within = $&within"
echo "flag_above = $&above"
.endc

.end
