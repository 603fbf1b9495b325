# ----------------------------------------------------------------------------
# detector_table.py  typical detector table from the detector bench
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, os.getcwd())
from measure import detector
from measure.errors import MeasureError

TABLE    = sys.argv[1] if len(sys.argv) > 1 else "benches/detector_table.csv"
SIMULATE = ["signoff", "sim", "signoff/caepa60.toml", "detector", "--corner", "tt", "--samples", "0",
            "--at", "vdd_aux=1.2"]
RUNS     = "build/signoff/*/spec/detector/tt_vdd_aux_1.2/detector_table.csv"

# detector_post.py writes the table of its own run before it reads the
# committed one, so a stale table is remade even when the post fails on it.
# The copy must come from this run. The bench runs at tt with VDD at its
# own 1.2 V alone, which keeps the supply row's two other runs out. make
# test writes the table under build/ first, and signoff compares that copy
# byte for byte with the committed table.
start = time.time()
result = subprocess.run(SIMULATE)
fresh = [path for path in Path().glob(RUNS) if path.stat().st_mtime >= start]
if len(fresh) != 1:
    raise MeasureError(f"'{' '.join(SIMULATE)}' exited with {result.returncode} "
                       f"and left {len(fresh)} fresh tables under {RUNS}")

detector.read_table(fresh[0])
Path(TABLE).parent.mkdir(parents=True, exist_ok=True)
shutil.copyfile(fresh[0], TABLE)
print(f"{TABLE}: copied from {fresh[0]}")
