# ----------------------------------------------------------------------------
# compression_post.py  P1dB, Vce peak, PAE and settling from the sweep
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import compression, waveform, worst
from measure.errors import MeasureError

CARRIER_HZ = 60.5e9
WINDOW_S   = 100 / CARRIER_HZ
SENTINEL   = 1e29                   # the deck's value for a failed meas
OUTPUT_NX  = 10                     # output devices
REF_NX     = 1                      # bias references

COLUMNS = ("sin_last", "cos_last", "sin_prev", "cos_prev", "pin_last",
           "icc_last", "icc_prev", "vce_last", "vcc_volts")

run = os.environ["SIGNOFF_DIR"]
data = waveform.read_wrdata(os.path.join(run, "compression.txt"), COLUMNS)
levels = data["levels"]
for name in COLUMNS:
    if (np.abs(data[name]) >= SENTINEL).any():
        raise MeasureError(f"a meas of {name} failed in the deck")

# fundamental output power, twice the quadrature means
pout_last = waveform.power_dbm(2 * np.hypot(data["sin_last"], data["cos_last"]))
pout_prev = waveform.power_dbm(2 * np.hypot(data["sin_prev"], data["cos_prev"]))
pdc_w = data["icc_last"] * data["vcc_volts"]
pae = np.array([compression.pae_pct(1e-3 * 10 ** (p / 10), i, d)
                for p, i, d in zip(pout_last, data["pin_last"], pdc_w)])

point = compression.p1db(levels, pout_last)
vce = compression.at_drive(levels, data["vce_last"], point.pin_dbm)
pae_p1db = compression.at_drive(levels, pae, point.pin_dbm)
icc_p1db = compression.at_drive(levels, data["icc_last"], point.pin_dbm)

# settling at the two levels around P1dB, slowest thermal node
tau = max(compression.thermal_tau(OUTPUT_NX), compression.thermal_tau(REF_NX))
upper = int(np.searchsorted(levels, point.pin_dbm))
around = [upper - 1, upper]
pout_drift = worst.largest_magnitude([
    compression.remaining_drift(pout_prev[k], pout_last[k], WINDOW_S, tau) for k in around])
icc_drift = worst.largest_magnitude([
    100 * compression.remaining_drift(data["icc_prev"][k], data["icc_last"][k], WINDOW_S, tau)
    / data["icc_last"][k] for k in around])

for level, pout, p in zip(levels, pout_last, pae):
    print(f"# level {level:+.1f} dBm: pout {pout:+.2f} dBm, pae {p:.2f} %")
print(f"gain_ss_db = {point.gain_db:.4f}")
print(f"p1db_dbm = {point.pout_dbm:.4f}")
print(f"p1db_input_dbm = {point.pin_dbm:.4f}")
print(f"vce_peak_v = {vce:.4f}")
print(f"pae_pct = {pae_p1db:.4f}")
print(f"icc_p1db_ma = {1e3 * icc_p1db:.4f}")
print(f"pout_drift_db = {abs(pout_drift):.5f}")
print(f"icc_drift_pct = {abs(icc_drift):.5f}")
