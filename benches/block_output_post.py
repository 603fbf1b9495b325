# ----------------------------------------------------------------------------
# block_output_post.py  P1dB of the short sweep against the AC gain
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import compression, waveform
from measure.errors import MeasureError

SENTINEL = 1e29
AGREEMENT_DB = 0.3         # transient small-signal gain against the AC gain
COLUMNS  = ("used", "pin_dbm", "sin_last", "cos_last", "gain_ref", "gain_small")

run = os.environ["SIGNOFF_DIR"]
data = waveform.read_wrdata(os.path.join(run, "block_output.txt"), COLUMNS)

# levels the sweep reached
used = data["used"] > 0.5
if not used[0] or (np.diff(used.astype(int)) > 0).any():
    raise MeasureError("the levels of the sweep are not one leading block")
for name in ("sin_last", "cos_last"):
    if (np.abs(data[name][used]) >= SENTINEL).any():
        raise MeasureError(f"a meas of {name} failed in the deck")

pin = data["pin_dbm"][used]
pout = waveform.power_dbm(2 * np.hypot(data["sin_last"][used], data["cos_last"][used]))
gain_ac = float(data["gain_ref"][0])
gain_small = float(data["gain_small"][0])
if not np.isfinite(gain_small) or abs(gain_small) >= SENTINEL:
    raise MeasureError("the small-signal meas failed in the deck")
if abs(gain_small - gain_ac) > AGREEMENT_DB:
    raise MeasureError(f"transient small-signal gain {gain_small:.3f} dB lies more than "
                       f"{AGREEMENT_DB} dB from the AC gain {gain_ac:.3f} dB")
point = compression.p1db_referred(pin, pout, gain_ac)

for level, power in zip(pin, pout):
    print(f"# {level:7.2f} dBm in, {power:7.2f} dBm out, gain {power - level:6.2f} dB")
print(f"gain_ac_db = {gain_ac:.3f}")
print(f"gain_small_error_db = {gain_small - gain_ac:.4f}")
print(f"p1db_dbm = {point.pout_dbm:.3f}")
