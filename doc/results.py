# ----------------------------------------------------------------------------
# results.py  README results table from a sign-off run
# ----------------------------------------------------------------------------
# Prints, as Markdown, every [[spec]] row of every configuration in signoff/
# with its worst value at each corner, read from build/signoff/NAME of the
# last `signoff run`, and the run's mark for the row from report.json.
#
# A row can have several values at one corner: mismatch samples, or a
# supply set by the row's `at`. The cell shows the worst of them, the least
# for a row with a lower limit, the greatest for one with an upper limit, and
# the one farthest from 1 on a logarithmic scale for a row with both.
# A value from an extracted layout carries an x, one from the schematic none.
import csv
import json
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
MARKS   = {"pass": "met", "fail": "not met"}


def config_rows(path):
    """[[spec]] rows of a configuration and of the files it includes."""
    text = tomllib.loads(path.read_text())
    rows = list(text.get("spec", []))
    include = text.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        rows += config_rows(Path(name))
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def worst(values, row):
    if "min" in row and "max" in row:
        return max(values, key=lambda value: abs(math.log(value)) if value > 0 else math.inf)
    return min(values) if "min" in row else max(values)


def within(value, row):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def marks(report):
    found = {}
    for item in report["checks"].get("spec", {}).get("items", []):
        found[item["name"]] = item["status"]
    return found


def table(config, run):
    rows = config_rows(config)
    values = defaultdict(lambda: defaultdict(list))
    extracted = defaultdict(bool)
    csv_path = run / "spec" / "values.csv"
    if not csv_path.exists():
        raise SystemExit(f"{csv_path}: missing, run signoff on {config} first")
    with open(csv_path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            values[record["row"]][corner].append(float(record["value"]))
            extracted[record["row"]] |= record.get("netlist") == "layout"
    report = json.loads((run / "report.json").read_text())
    status = marks(report)

    print(f"Configuration `{config.stem}`, verdict {report['verdict']}:")
    print()
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Mark |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        tag = " x" if extracted[name] else ""
        cells = [f"{worst(found[corner], row):.3g}{tag}" if found.get(corner) else "-"
                 for corner in CORNERS]
        if row.get("stretch"):
            mark = ("met" if all(within(worst(found[corner], row), row) for corner in found)
                    else "not met") + " (stretch)" if found else "not run (stretch)"
        else:
            mark = MARKS.get(status.get(name), status.get(name, "not run"))
        print(f"| {name}: {row.get('about', '')} | {limit_text(row)} | "
              + " | ".join(cells) + f" | {mark} |")
    print()


def main(root):
    configs = sorted(path for path in Path("signoff").glob("*.toml")
                     if not path.name.endswith(".limits.toml"))
    if not configs:
        raise SystemExit("no configuration in signoff/")
    for config in configs:
        table(config, root / config.stem)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
