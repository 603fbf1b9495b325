# ----------------------------------------------------------------------------
# detector_post.py  reading error and window edges of the detector run
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import detector, waveform, window
from measure.errors import MeasureError

CARRIER_HZ = 60.5e9
WINDOW_S   = 60 / CARRIER_HZ
TAU_MAX_S  = 4e-9           # slowest DET pin settling, at slow_hot
TABLE      = "benches/detector_table.csv"
BUILT      = "detector_table.csv"
COMMAND    = "make detector-table (python3 benches/detector_table.py)"
STEPS_DBM  = np.arange(-5, 4)
COLUMNS    = ("v(rfout)", "v(det_p)", "v(det_n)", "v(xthr.tlo)", "v(xthr.thi)")

run = os.environ["SIGNOFF_DIR"]
wave = waveform.read_wrdata(os.path.join(run, "detector.txt"), COLUMNS)
steps = waveform.read_wrdata(os.path.join(run, "detector_steps.txt"), ("step_end", "settled"))
nominal = steps["nominal_dbm"]
if nominal.shape != STEPS_DBM.shape or (np.abs(nominal - STEPS_DBM) > 1e-9).any():
    raise MeasureError(f"detector_steps.txt lists {nominal}, expected {STEPS_DBM}")

# the deck marks a step that never settled with -1 and a failed meas with -2
unsettled = nominal[steps["settled"] != 1]
if unsettled.size:
    raise MeasureError(f"the steps at {unsettled} dBm did not settle in the deck")

time, ends = wave["time"], steps["step_end"]
pout, reading = detector.settled_readings(time, wave["v(rfout)"], wave["v(det_p)"],
                                          wave["v(det_n)"], ends, WINDOW_S, CARRIER_HZ,
                                          TAU_MAX_S)
holds = np.diff(np.concatenate([[0.0], ends]))
print("# holds (ns): " + " ".join(f"{1e9 * hold:.1f}" for hold in holds))

# The table this run would make is written ahead of any lookup, so that a
# stale or missing committed table can still be remade from it.
detector.write_table(os.path.join(run, BUILT), reading, pout, COMMAND)

read = detector.lookup(detector.read_table(TABLE), reading)
error = detector.worst_error(read, pout)

# window edges in output power
tap_low = 1e3 * detector.step_means(time, wave["v(xthr.tlo)"] - wave["v(det_n)"], ends, WINDOW_S)
tap_high = 1e3 * detector.step_means(time, wave["v(xthr.thi)"] - wave["v(det_n)"], ends, WINDOW_S)
edge_low = detector.edge_power(pout, reading, tap_low)
edge_high = detector.edge_power(pout, reading, tap_high)

for level, p, r, d in zip(nominal, pout, read, reading):
    name = f"m{-int(level)}" if level < 0 else f"p{int(level)}"
    print(f"pout_dbm_{name} = {p:.4f}")
    print(f"reading_mv_{name} = {d:.4f}")
    print(f"read_dbm_{name} = {r:.4f}")
print(f"error_db = {error:.4f}")
print(f"edge_low_dbm = {edge_low:.4f}")
print(f"edge_high_dbm = {edge_high:.4f}")
print(f"edge_error_db = {window.edge_error(edge_low, edge_high):.4f}")
