# ----------------------------------------------------------------------------
# detector_post.py  reading error through the typical table
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import detector, waveform
from measure.errors import MeasureError

CARRIER_HZ = 60.5e9
WINDOW_S   = 60 / CARRIER_HZ
TABLE      = "benches/detector_table.csv"
STEPS_DBM  = np.arange(-6, 5)
JUDGED_DBM = (-5, 3)

run = os.environ["SIGNOFF_DIR"]
wave = waveform.read_wrdata(os.path.join(run, "detector.txt"),
                            ("v(rfout)", "v(det_p)", "v(det_n)"))
steps = waveform.read_wrdata(os.path.join(run, "detector_steps.txt"), ("step_end",))
nominal = steps["nominal_dbm"]
if nominal.shape != STEPS_DBM.shape or (np.abs(nominal - STEPS_DBM) > 1e-9).any():
    raise MeasureError(f"detector_steps.txt lists {nominal}, expected {STEPS_DBM}")

pout, reading = detector.step_readings(wave["time"], wave["v(rfout)"], wave["v(det_p)"],
                                       wave["v(det_n)"], steps["step_end"], WINDOW_S, CARRIER_HZ)
read = detector.lookup(detector.read_table(TABLE), reading)
judged = (nominal >= JUDGED_DBM[0]) & (nominal <= JUDGED_DBM[1])
error = detector.worst_error(read[judged], pout[judged])

for level, p, r, d in zip(nominal, pout, read, reading):
    name = f"m{-int(level)}" if level < 0 else f"p{int(level)}"
    print(f"pout_dbm_{name} = {p:.4f}")
    print(f"reading_mv_{name} = {d:.4f}")
    print(f"read_dbm_{name} = {r:.4f}")
print(f"error_db = {error:.4f}")
