# ----------------------------------------------------------------------------
# sparams_post.py  gain, match and stability from the .sp run
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import sparams

run = os.environ["SIGNOFF_DIR"]
figures = sparams.figures(sparams.read_network(os.path.join(run, "sparams.txt")))
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
