# ----------------------------------------------------------------------------
# compression_post.py  P1dB, detector, stage currents and settling
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import compression, detector, waveform, worst
from measure.errors import MeasureError

SENTINEL      = 1e29                # the deck's value for a failed meas
OUTPUT_NX     = 10                  # output devices
REF_NX        = 1                   # bias references
SMALL_MARGIN  = 20.0                # dB, small-signal level under the input P1dB
DETECTOR_DBM  = (-5.0, 3.0)         # output range judged through the table
DETECTOR_TAU  = 4e-9                # slowest DET pin settling, at slow_hot
TABLE         = "benches/detector_table.csv"

SMALL, DETECTOR, SCAN, SETTLED = 0, 1, 2, 3

COLUMNS = ("kind", "pin_dbm", "t_end", "window", "sin_last", "cos_last", "sin_prev",
           "cos_prev", "pin_last", "icc_last", "icc_prev", "vce_last", "det_last",
           "det_prev", "det_first", "drv_dc", "out_dc", "vcc_volts", "gain_ref",
           "det_spacing")
LAST = ("pin_dbm", "t_end", "window", "sin_last", "cos_last", "pin_last", "icc_last",
        "vce_last", "det_last", "drv_dc", "out_dc", "vcc_volts", "gain_ref", "det_spacing")
PREVIOUS = ("sin_prev", "cos_prev", "icc_prev", "det_prev", "det_first")

run = os.environ["SIGNOFF_DIR"]
data = waveform.read_wrdata(os.path.join(run, "compression.txt"), COLUMNS)

# levels the sweep reached
kind = data["kind"]
used = kind >= 0
if not used[0] or (np.diff(used.astype(int)) > 0).any():
    raise MeasureError("the levels of the sweep are not one leading block")
data = {name: values[used] for name, values in data.items()}
kind = data["kind"]
for name in LAST:
    if (np.abs(data[name]) >= SENTINEL).any():
        raise MeasureError(f"a meas of {name} failed in the deck")
for name in PREVIOUS:
    if (np.abs(data[name][(kind == DETECTOR) | (kind == SETTLED)]) >= SENTINEL).any():
        raise MeasureError(f"a meas of {name} failed in the deck")
if np.count_nonzero(kind == SMALL) != 1 or kind[0] != SMALL:
    raise MeasureError("the sweep must start with one small-signal level")

# output power and efficiency at every level
pin = data["pin_dbm"]
pout_last = waveform.power_dbm(2 * np.hypot(data["sin_last"], data["cos_last"]))
pdc_w = data["icc_last"] * data["vcc_volts"]
pae = np.array([compression.pae_pct(1e-3 * 10 ** (p / 10), i, d)
                for p, i, d in zip(pout_last, data["pin_last"], pdc_w)])

# level table
names = {SMALL: "small", DETECTOR: "detector", SCAN: "scan", SETTLED: "settled"}
for k in range(kind.size):
    print(f"# {names[int(kind[k])]:8s} {pin[k]:+7.2f} dBm in: pout {pout_last[k]:+7.2f} dBm, "
          f"gain {pout_last[k] - pin[k]:6.2f} dB, pae {pae[k]:6.2f} %, "
          f"det {1e3 * data['det_last'][k]:7.2f} mV, until {1e9 * data['t_end'][k]:6.2f} ns")

# ----------------------------------------------------------------------------
# Small-signal gain and compression point
# ----------------------------------------------------------------------------
# Both gains go out first as comments, so that a sweep that found no
# crossing still shows how far the transient stands from the AC gain, while
# no row can read them from a refused run.
gain_ac = float(data["gain_ref"][0])
gain_small = float(pout_last[0] - pin[0])
print(f"# gain_ac_db {gain_ac:.4f}")
print(f"# gain_small_db {gain_small:.4f}")
print(f"# gain_small_error_db {gain_small - gain_ac:.4f}")

settled = np.flatnonzero(kind == SETTLED)
pin_settled = pin[settled]
point = compression.p1db_referred(pin_settled, pout_last[settled], gain_ac)
compression.check_steps(pin_settled, point.pin_dbm, span_db=0.0)
if pin[0] > point.pin_dbm - SMALL_MARGIN:
    raise MeasureError(
        f"the small-signal level {pin[0]:.2f} dBm lies less than {SMALL_MARGIN:g} dB "
        f"under the input P1dB of {point.pin_dbm:.2f} dBm")


def at_p1db(values):
    return compression.at_drive(pin_settled, np.asarray(values)[settled], point.pin_dbm)


vce = at_p1db(data["vce_last"])
pae_p1db = at_p1db(pae)
icc_p1db = at_p1db(data["icc_last"])

# stage DC currents
driver_dc = at_p1db(data["drv_dc"])
output_dc = at_p1db(data["out_dc"])

# ----------------------------------------------------------------------------
# Thermal settling at the two levels around P1dB
# ----------------------------------------------------------------------------
tau = max(compression.thermal_tau(OUTPUT_NX), compression.thermal_tau(REF_NX))
upper = int(np.searchsorted(pin_settled, point.pin_dbm))
around = settled[[upper - 1, upper]]
pout_prev = waveform.power_dbm(2 * np.hypot(data["sin_prev"][around], data["cos_prev"][around]))
pout_drift = worst.largest_magnitude([
    compression.remaining_drift(previous, pout_last[k], data["window"][k], tau)
    for previous, k in zip(pout_prev, around)])
icc_drift = worst.largest_magnitude([
    100 * compression.remaining_drift(data["icc_prev"][k], data["icc_last"][k],
                                      data["window"][k], tau) / data["icc_last"][k]
    for k in around])

# ----------------------------------------------------------------------------
# Detector through the typical table
# ----------------------------------------------------------------------------
# Scan levels are too short for the DET pins, so only held levels count.
# Each reading is carried to its end value from three windows at the end of
# its level, so that a level reached by a large step is not read early.
held = np.flatnonzero((kind != SCAN) & (kind != SMALL) & (pout_last >= DETECTOR_DBM[0])
                      & (pout_last <= DETECTOR_DBM[1]))
if held.size == 0:
    raise MeasureError(
        f"no held level has its output within {DETECTOR_DBM[0]:g} to {DETECTOR_DBM[1]:g} dBm")
table = detector.read_table(TABLE)
reading_mv = 1e3 * np.array([
    compression.settled_value(data["det_first"][k], data["det_prev"][k], data["det_last"][k],
                              data["det_spacing"][k], DETECTOR_TAU)
    for k in held])
read_dbm = detector.lookup(table, reading_mv)
for k, reading, power in zip(held, reading_mv, np.atleast_1d(read_dbm)):
    print(f"# detector at {pout_last[k]:+.2f} dBm: {reading:.2f} mV settled, "
          f"reads {power:+.2f} dBm")
detector_error = detector.worst_error(read_dbm, pout_last[held])

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
print(f"gain_ac_db = {gain_ac:.4f}")
print(f"gain_small_db = {gain_small:.4f}")
print(f"gain_small_error_db = {gain_small - gain_ac:.4f}")
print(f"p1db_dbm = {point.pout_dbm:.4f}")
print(f"p1db_input_dbm = {point.pin_dbm:.4f}")
print(f"vce_peak_v = {vce:.4f}")
print(f"pae_pct = {pae_p1db:.4f}")
print(f"icc_p1db_ma = {1e3 * icc_p1db:.4f}")
print(f"driver_dc_ma = {1e3 * driver_dc:.4f}")
print(f"output_dc_ma = {1e3 * output_dc:.4f}")
print(f"pout_drift_db = {abs(pout_drift):.5f}")
print(f"icc_drift_pct = {abs(icc_drift):.5f}")
print(f"detector_levels = {held.size}")
print(f"detector_error_db = {detector_error:.4f}")
