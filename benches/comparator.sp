caepa60 comparator delay and input range around the threshold taps
* ----------------------------------------------------------------------------
* comparator.sp  delay at 10 mV overdrive, margin of the taps to the range
* ----------------------------------------------------------------------------
* The taps come from the detector, string and comparator wired as in the
* macro, with RFOUT undriven. A second comparator is the device under test.
* Its inp is held at a level through the DET_P source (1.8 kohm, 1.3 pF),
* and its inn steps through the tap source (16.6 kohm, the high tap's string
* and gate at slow corners, 15.2 kohm at tt), as it does when the test logic
* switches taps.
*
* A level passes when the output resolves both edges within 3 ns, each edge
* a 100 mV step of inn that ends 10 mV beyond the level (-90 mV to +10 mV of
* inp - inn for the rising output, the reverse for the falling one). Delay
* runs from the source crossing the level (1.09 ns and 9.09 ns) to the output
* at VDD/2. The input range is the span of passing levels around the taps:
* levels 20 mV apart from the low tap to the high tap must all pass, and each
* edge is the last passing level outward from its tap, to 2.5 mV. The scan
* stops at -100 mV and at 1 V. range_margin_mv is the smaller of the two
* tap-to-edge distances, and reads -10 when a level between the taps, or a
* tap itself, fails. delay_ns is the worst of the four edges taken at the two
* taps.
*
* Last, VDD ramps from zero over 20 us, slower than any tester supply, and
* startup_ratio is the low tap above DET_N 5 us later over its DC value. The
* reference under the string holds a second, dead state, which this shows
* is left.

* VDD through the bond wire, the device under test on its own source
vdd   vdds 0 pwl(0 {vdd_aux} 1 {vdd_aux})
ldd   vdds vddl 0.5n
rdd   vddl vdd 0.1
vddc  vddcs 0 {vdd_aux}
lddc  vddcs vddcl 0.5n
rddc  vddcl vddc 0.1

* taps as the macro makes them, high tap selected first
rrf   rfout 0 50
xdet  rfout det_p det_n vdd 0 detector
xthr  det_n sel selb tap vdd 0 threshold
xcmp  det_p tap cmp vdd 0 comparator
vsel  sels 0 {vdd_aux}
rsel  sels sel 50
xinv  selb sel vdd 0 sg13g2_inv_1
xbuf  cmpbuf cmp vdd 0 sg13g2_buf_1
rdp   det_p 0 100k
cdp   det_p 0 1p
rdn   det_n 0 100k
cdn   det_n 0 1p

* device under test, edges of 100 ps
vlev  lev 0 0.3
rp    lev inp 1.8k
cp    inp 0 1.3p
vstep inns lev pwl(0 0.09 1n 0.09 1.1n -0.01 7n -0.01 7.1n -0.09 9n -0.09 9.1n 0.01 15n 0.01)
rn    inns inn 16.6k
xdut  inp inn out vddc 0 comparator
xload outbuf out vddc 0 sg13g2_buf_1

.control
set num_threads=1

* Values that outlive an analysis are kept in set variables, because each
* analysis opens a new plot that hides the vectors of the last one.
save v(tap) v(vddc) i(vddc) v(inns) v(out) v(xthr.tlo) v(det_n) v(vdds)
op
let tap = 1e3*v(tap)
let current = -1e6*i(vddc)
let half = 0.5*v(vddc)
let string_dc = v(xthr.tlo) - v(det_n)
let supply = v(vdds)
set tap_high = "$&tap"
set comparator_ua = "$&current"
set half = "$&half"
set string_dc = "$&string_dc"
set supply = "$&supply"
alter vsel dc = 0
op
let tap = 1e3*v(tap)
set tap_low = "$&tap"
echo "tap_high_mv = $tap_high"
echo "tap_low_mv = $tap_low"
echo "comparator_ua = $comparator_ua"

* Phase 1 walks from the low tap to the high tap in 20 mV steps. Phase 2
* steps up from the high tap, 40 mV first and twice as far after each pass,
* until a level fails or 1 V passes, then halves the interval between the
* last pass and the first fail until it is 2.5 mV; phase 3 does the same
* downward from the low tap to -100 mV. Levels are in mV.
set phase = 1
set level = "$tap_low"
set inside = 1
set delay = 0
set good = "$tap_high"
set bad = 0
set found = 0
set stride = 40
set done = 0
while $done = 0
  let volts = $level/1000
  set volts = "$&volts"
  alter vlev dc = $volts
  tran 10p 15n

  * The delay of each edge runs to the last moment the output sat on the
  * wrong side of VDD/2, so a glitch counts against it, and an output that
  * already sat on the new side before the step fails.
  let low = v(out) lt $half
  let before_rise = vecmax((1 - low)*(time gt 0.9n)*(time lt 1.09n))
  let before_fall = vecmax(low*(time gt 8.9n)*(time lt 9.09n))
  let rise = vecmax(time*low*(time lt 7n)) - 1.09n
  let fall = vecmax(time*(1 - low)) - 9.09n
  let slow = rise
  if fall > rise
    let slow = fall
  end
  if before_rise or before_fall
    let slow = 1
  end
  let ok = slow lt 3e-9

  if $phase = 1
    if ok = 0
      set inside = 0
    end
    let at_tap = (abs($level - $tap_low) lt 1e-3) or (abs($level - $tap_high) lt 1e-3)
    if at_tap & (slow > $delay)
      set delay = "$&slow"
    end
    let next = $level + 20
    if next > $tap_high
      let next = $tap_high
    end
    if abs($level - $tap_high) < 1e-3
      set phase = 2
      set stride = 40
      let next = $tap_high + 40
    end
  else
    let sense = 1
    let bound = 1000
    if $phase = 3
      let sense = -1
      let bound = -100
    end
    if ok
      set good = "$level"
    else
      set bad = "$level"
      set found = 1
    end
    let edge_known = 0
    if $found
      let next = ($good + $bad)/2
      if abs($good - $bad) < 2.5001
        let edge_known = 1
      end
    else
      let doubled = 2*$stride
      set stride = "$&doubled"
      let next = $level + sense*$stride
      if abs($level - bound) < 1e-3
        let edge_known = 1
      end
      if sense*(next - bound) > 0
        let next = bound
      end
    end
    if edge_known
      if $phase = 2
        set edge_high = "$good"
        set phase = 3
        set good = "$tap_low"
        set found = 0
        set stride = 40
        let next = $tap_low - 40
      else
        set edge_low = "$good"
        set done = 1
      end
    end
  end
  set level = "$&next"
end

let delay_ns = 1e9*$delay
let margin = $edge_high - $tap_high
let margin_low = $tap_low - $edge_low
if margin_low < margin
  let margin = margin_low
end
if $inside = 0
  let margin = -10
end
echo "range_high_mv = $edge_high"
echo "range_low_mv = $edge_low"
echo "delay_ns = $&delay_ns"
echo "range_margin_mv = $&margin"

* start-up from a slow supply ramp, every node from zero
alter @vdd[pwl] = [ 0 0 20u $supply 25u $supply ]
tran 20n 25u uic
let m_tlo = 1e30
let m_dn = 1e30
meas tran m_tlo find v(xthr.tlo) at=25u
meas tran m_dn find v(det_n) at=25u
let ratio = (m_tlo - m_dn)/$string_dc
echo "startup_ratio = $&ratio"
.endc
.end
