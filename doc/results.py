# ----------------------------------------------------------------------------
# results.py  README results table from a sign-off run
# ----------------------------------------------------------------------------
# Reads spec/values.csv of a `signoff run` and prints the table of the main
# rows at each corner as Markdown. The README's table is this output.
import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
ROWS = (
    ("gain", "Gain, least 59 to 62 GHz", "dB", ">= 10"),
    ("function", "Macro gain, test logic acting", "dB", ">= 10"),
    ("input_match", "S11, greatest 59 to 62 GHz", "dB", "<= -8"),
    ("stability_k", "Rollett K, least 1 to 120 GHz", "", "> 1"),
    ("stability_delta", "abs(Delta), greatest 1 to 120 GHz", "", "< 1"),
    ("p1db", "Output P1dB", "dBm", ">= 3"),
    ("vce_peak", "Vce peak at P1dB, VCC 1.32 V", "V", "< 1.6"),
    ("pae", "PAE at P1dB", "%", ">= 6"),
    ("detector", "Detector error, -5 to +3 dBm", "dB", "<= 2"),
    ("test_mode", "Window errors", "steps", "0"),
    ("supply_power", "Supply power at full drive", "mW", "<= 50"),
    ("bias_startup", "Quiescent ratio after start-up", "", "0.5 to 2"),
    ("bias_loop", "Helper loop phase margin", "deg", ">= 45"),
)


def main(path):
    values = defaultdict(dict)
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            values[record["row"]][record["where"].split()[0]] = float(record["value"])
    if not values:
        raise SystemExit(f"{path}: no values")
    print("| Figure | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row, label, unit, limit in ROWS:
        cells = [f"{values[row][corner]:.3g}" if corner in values.get(row, {}) else "-" for corner in CORNERS]
        print(f"| {label} | {limit} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/caepa60/spec/values.csv"))
