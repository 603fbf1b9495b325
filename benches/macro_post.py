# ----------------------------------------------------------------------------
# macro_post.py  gain, window readings and supply power of the macro run
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import compression, waveform, window
from measure.errors import MeasureError

CARRIER_HZ = 60.5e9
SUPPLY_WINDOW_S = 2e-9       # 121 carrier cycles and two TCLK cycles
SENTINEL   = 1e29
NO_GAIN_DB = 999             # macro_drive.inc lists no gain for the corner
OUTPUT_NX  = 10
REF_NX     = 1

COLUMNS = ("sin_out", "cos_out", "sin_half", "cos_half", "flag1_v", "flag0_v", "avail",
           "supply_last", "supply_prev", "settle", "logic_vdd", "gain_used")

run = os.environ["SIGNOFF_DIR"]
data = waveform.read_wrdata(os.path.join(run, "macro.txt"), COLUMNS)
if data["reads"].size != 3:
    raise MeasureError("macro.txt needs three drive steps")
for name in COLUMNS:
    if (np.abs(data[name]) >= SENTINEL).any():
        raise MeasureError(f"a meas of {name} failed in the deck")

pout = waveform.power_dbm(2 * np.hypot(data["sin_out"], data["cos_out"]))
half = waveform.power_dbm(2 * np.hypot(data["sin_half"], data["cos_half"])) - pout
pavs = waveform.power_dbm(data["avail"] / 2)
codes = [window.flag_code(f1, f0, vdd) for f1, f0, vdd
         in zip(data["flag1_v"], data["flag0_v"], data["logic_vdd"])]
errors = sum(window.is_error(code, p) for code, p in zip(codes, pout))

# lower steps against the output power they were set for
gain_used = data["gain_used"][0]
if not gain_used < NO_GAIN_DB:
    raise MeasureError("macro_drive.inc lists no gain for this corner's temperature and VCC")
offsets = window.drive_offsets(pout[:2], pavs[:2] + gain_used)

# top step, thermal settling of the supply power
tau = max(compression.thermal_tau(OUTPUT_NX), compression.thermal_tau(REF_NX))
supply = data["supply_last"][2]
drift = compression.remaining_drift(data["supply_prev"][2], supply, SUPPLY_WINDOW_S, tau)

for step, (p, code) in enumerate(zip(pout, codes), start=1):
    print(f"step{step}_pout_dbm = {p:.4f}")
    print(f"step{step}_flag = {code}")
for step, level in enumerate(half, start=1):
    print(f"step{step}_half_dbc = {level:.2f}")
for step, offset in enumerate(offsets, start=1):
    print(f"step{step}_offset_db = {offset:.4f}")
print(f"step_offset_db = {np.max(np.abs(offsets)):.4f}")
print(f"settle_margin_ns = {1e9 * np.min(data['settle']):.4f}")
print(f"gain_db = {pout[0] - pavs[0]:.4f}")
print(f"window_errors = {errors}")
print(f"half_carrier_dbc = {half[2]:.2f}")
print(f"supply_mw = {1e3 * supply:.4f}")
print(f"supply_drift_pct = {abs(100 * drift / supply):.4f}")
