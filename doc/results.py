# ----------------------------------------------------------------------------
# results.py  README results table from a sign-off run
# ----------------------------------------------------------------------------
# Reads spec/values.csv of a `signoff run` and prints the table of the main
# rows at each corner as Markdown. The README's table is this output.
#
# A row can have several values at one corner: mismatch samples, or a
# supply set by the row's `at`. The cell shows the worst of them, the least
# for a row with a lower limit, the greatest for one with an upper limit, and
# the one farthest from 1 on a logarithmic scale for the start-up ratio.
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
# row, label, unit, limit, worst ("min", "max" or "log1")
ROWS = (
    ("gain", "Gain, least 59 to 62 GHz", "dB", ">= 10", "min"),
    ("function", "Macro gain, test logic acting", "dB", ">= 10", "min"),
    ("input_match", "S11, greatest 59 to 62 GHz", "dB", "<= -8", "max"),
    ("stability_k", "Rollett K, least 1 to 120 GHz", "", "> 1", "min"),
    ("stability_delta", "abs(Delta), greatest 1 to 120 GHz", "", "< 1", "max"),
    ("p1db", "Output P1dB", "dBm", ">= 3", "min"),
    ("vce_peak", "Vce peak at P1dB, VCC 1.32 V", "V", "< 1.6", "max"),
    ("pae", "PAE at P1dB", "%", ">= 6", "min"),
    ("detector", "Detector error, -5 to +3 dBm", "dB", "<= 2", "max"),
    ("detector_mismatch", "Detector error, worst of 10 mismatch samples", "dB", "<= 2", "max"),
    ("test_mode", "Window errors", "steps", "0", "max"),
    ("test_mode_mismatch", "Window errors, worst of 6 mismatch samples", "steps", "0", "max"),
    ("supply_power", "Supply power at full drive", "mW", "<= 50", "max"),
    ("bias_startup", "Quiescent ratio after start-up, farthest from 1", "", "0.5 to 2", "log1"),
    ("bias_loop", "Helper loop phase margin", "deg", ">= 45", "min"),
    ("gain_temperature_spread", "Gain spread -40 to 105 C (stretch)", "dB", "<= 4", "max"),
    ("comparator_delay", "Comparator delay at 10 mV (project row)", "ns", "<= 3", "max"),
    ("comparator_range", "Tap margin to comparator range (project row)", "mV", ">= 50", "min"),
    ("startup_gate_stress", "Largest sg13_lv Vgs at power-up (project row)", "V", "<= 1.32", "max"),
    ("rf_off_current", "RF stages with IREF at zero (project row)", "uA", "<= 10", "max"),
)


def worst(values, sense):
    if sense == "log1":
        return max(values, key=lambda value: abs(math.log(value)))
    return min(values) if sense == "min" else max(values)


def main(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            values[record["row"]][record["where"].split()[0]].append(float(record["value"]))
    if not values:
        raise SystemExit(f"{path}: no values")
    print("| Figure | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row, label, unit, limit, sense in ROWS:
        found = values.get(row, {})
        cells = [f"{worst(found[corner], sense):.3g}" if found.get(corner) else "-"
                 for corner in CORNERS]
        print(f"| {label} | {limit} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/caepa60/spec/values.csv"))
