# ----------------------------------------------------------------------------
# sparams_post.py  gain, match, stability and collector load from the AC runs
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import sparams

CARRIER_HZ = 60.5e9

run = os.environ["SIGNOFF_DIR"]
figures = sparams.figures(sparams.read_network(os.path.join(run, "sparams.txt")))
load = sparams.harmonic_load(os.path.join(run, "collector.txt"), "zoc", CARRIER_HZ)
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
print(f"zoc_carrier_ohm = {load.carrier_ohm:.6g}")
print(f"zoc_second_ohm = {load.second_ohm:.6g}")
print(f"zoc_ratio = {load.ratio:.6g}")
