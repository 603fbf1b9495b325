# ----------------------------------------------------------------------------
# detector_table.py  typical detector table from the detector bench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, os.getcwd())
from measure import detector, waveform
from measure.errors import MeasureError

CARRIER_HZ = 60.5e9
WINDOW_S   = 60 / CARRIER_HZ
TABLE      = "benches/detector_table.csv"
COMMAND    = "make detector-table (python3 benches/detector_table.py)"
SIMULATE   = ["signoff", "sim", "signoff/caepa60.toml", "detector", "--corner", "tt", "--samples", "0"]
RUNS       = "build/signoff/*/spec/detector/tt/detector.txt"

# The bench's post script reads this table, so it fails while the table is
# missing or stale. Only the deck's waveforms are used here, and they must
# come from this run.
start = time.time()
result = subprocess.run(SIMULATE)
fresh = [path for path in Path().glob(RUNS) if path.stat().st_mtime >= start]
if len(fresh) != 1:
    raise MeasureError(f"'{' '.join(SIMULATE)}' exited with {result.returncode} "
                       f"and left {len(fresh)} fresh waveform files under {RUNS}")
run = fresh[0].parent

wave = waveform.read_wrdata(run / "detector.txt", ("v(rfout)", "v(det_p)", "v(det_n)"))
steps = waveform.read_wrdata(run / "detector_steps.txt", ("step_end",))
pout, reading = detector.step_readings(wave["time"], wave["v(rfout)"], wave["v(det_p)"],
                                       wave["v(det_n)"], steps["step_end"], WINDOW_S, CARRIER_HZ)
detector.write_table(TABLE, reading, pout, COMMAND)
print(f"{TABLE}: {len(pout)} rows from {run}")
