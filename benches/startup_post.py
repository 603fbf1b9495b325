# ----------------------------------------------------------------------------
# startup_post.py  per-stage quiescent ratios after both power-up orders
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import waveform, worst
from measure.errors import MeasureError

DRIVER_MA = 9.6                     # design idle currents
OUTPUT_MA = 14.0
SENTINEL  = 1e29

COLUMNS = ("drv_on", "out_on", "drv_off", "out_off", "vgs_max")

run = os.environ["SIGNOFF_DIR"]
data = waveform.read_wrdata(os.path.join(run, "startup.txt"), COLUMNS)
if data["order"].size != 2:
    raise MeasureError("startup.txt needs both power-up orders")
for name in COLUMNS:
    if (np.abs(data[name]) >= SENTINEL).any():
        raise MeasureError(f"a meas of {name} failed in the deck")

# Each stage against its own design value, so a dead driver cannot hide
# behind a healthy output stage.
ratios = np.concatenate([1e3 * data["drv_on"] / DRIVER_MA, 1e3 * data["out_on"] / OUTPUT_MA])
for name, value in zip(("driver_supplies_first", "driver_iref_first",
                        "output_supplies_first", "output_iref_first"), ratios):
    print(f"# {name}: {value:.3f}")
print(f"iq_ratio = {worst.farthest_from_one_log(ratios):.4f}")
print(f"iq_off_ua = {1e6 * worst.greatest(data['drv_off'] + data['out_off']):.4f}")
print(f"vgs_max_v = {worst.greatest(data['vgs_max']):.4f}")
