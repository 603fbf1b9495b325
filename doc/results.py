# ----------------------------------------------------------------------------
# results.py  README and datasheet results tables from a sign-off run
# ----------------------------------------------------------------------------
# Prints, as Markdown, every [[spec]] row of every configuration in signoff/
# with its worst value at each corner, read from build/signoff/NAME of the
# last `signoff run`, and the run's mark for the row from report.json:
# binding rows from the items of its spec check, stretch rows from its notes.
# With --datasheet it prints the reStructuredText parts that
# doc/datasheet.rst includes instead.
#
# A row can have several values at one corner: mismatch samples, or a
# supply set by the row's `at`. The cell shows the worst of them, the least
# for a row with a lower limit, the greatest for one with an upper limit, and
# the one farthest from 1 on a logarithmic scale for a row with both.
# A value from an extracted layout carries an x, one from the schematic none.
import argparse
import csv
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, os.getcwd())
from doc.plots import read_figures

CORNERS    = ("tt", "slow_hot", "slow_cold", "fast_cold")
MARKS      = {"pass": "met", "fail": "not met"}
STRETCH    = {"met": "met (stretch)", "missed": "not met (stretch)",
              "not measured": "not measured (stretch)"}
DRAWN      = ("driver", "output", "bias")
MU0        = 4e-7 * math.pi
COIL_WIDTH = 5.0       # um of TopMetal2, as the coil model's wire estimate
COIL_CLEAR = 20.0      # um kept free around each coil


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


def marks(report, rows):
    """Mark of every row, as signoff's report gives it."""
    names = [row["name"] for row in rows]
    if "spec" in report.get("not_run", []):
        return {name: "not run" for name in names}
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise SystemExit(f"{report.get('name')}: report.json has no spec check")

    # Stretch rows gate nothing, so signoff gives them no item and writes
    # their outcome as a note instead.
    found = {item["name"]: MARKS.get(item["status"], item["status"])
             for item in spec.get("items", [])}
    for note in spec.get("notes", []):
        if not note.startswith("stretch row "):
            continue
        match = re.match(r"stretch row (\S+), (met|missed|not measured)\b", note)
        if not match:
            raise SystemExit(f"{report.get('name')}: unread note '{note}'")
        found[match.group(1)] = STRETCH[match.group(2)]

    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{report.get('name')}: report.json has no mark for "
                         + ", ".join(missing))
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
    status = marks(report, rows)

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
        print(f"| {name}: {row.get('about', '')} | {limit_text(row)} | "
              + " | ".join(cells) + f" | {status[name]} |")
    print()


# ----------------------------------------------------------------------------
# Datasheet parts
# ----------------------------------------------------------------------------

def margin(values, row):
    """Distance to the limit in the row's unit, positive when every value meets it."""
    if not values:
        raise ValueError(f"{row['name']}: no values")
    found = []
    if "min" in row:
        found.append(min(values) - row["min"])
    if "max" in row:
        found.append(row["max"] - max(values))
    if not found:
        raise ValueError(f"{row['name']}: no limit")
    return min(found)


def read_values(run):
    """Values by row and corner, and the netlists that signoff names for each row."""
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path}: missing, run signoff on {run.name} first")
    values = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            values[record["row"]][record["where"].split()[0]].append(float(record["value"]))
            netlists[record["row"]].add(record.get("netlist", ""))
    return values, netlists


def source(run, row, netlists):
    """Model, schematic, extracted or RTL, from the cells of the row's runs."""
    if netlists == {"layout"}:
        return "extracted"
    bench = row["figure"].split(".")[0]
    if netlists == {"configured"}:
        return "routed logic (stock flow)" if bench == "flow" else "RTL (Icarus)"
    cells = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if bench == "model":
        return "model against extracted"
    if not cells:
        return "-"
    extracted = {"extracted by Magic" in path.read_text() for path in cells}
    if extracted == {True}:
        return "extracted"
    return "schematic" if extracted == {False} else "mixed"


def pending_reasons(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def escape(text):
    """Plain text for reStructuredText table cells."""
    text = re.sub(r"([\\|*`])", r"\\\1", text)
    return re.sub(r"_(?=\s|$)", r"\\_", text)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for entry in [header] + rows:
        lines.append("   * - " + entry[0])
        lines += [f"     - {cell}" for cell in entry[1:]]
    return "\n".join(lines) + "\n"


def number(value, unit=""):
    return f"{value:.3g}" + (f" {unit}" if unit else "")


def row_table(config, run, names, reasons):
    rows = [row for row in config_rows(config) if row["name"] in names]
    values, netlists = read_values(run)
    report = json.loads((run / "report.json").read_text())
    status = marks(report, rows)
    entries = []
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        cells = [number(worst(found[corner], row)) if found.get(corner) else "-"
                 for corner in CORNERS]
        every = [value for corner in found.values() for value in corner]
        if not every:
            reason = reasons.get(f"{config.stem}:spec:{name}", "")
            mark = f"{status[name]}, no figure" + (f", {reason}" if reason else "")
            entries.append([f"``{name}``: {escape(row.get('about', ''))}",
                            escape(limit_text(row))] + cells
                           + ["-", "-", escape(mark)])
            continue
        mark = status[name]
        entries.append([f"``{name}``: {escape(row.get('about', ''))}", escape(limit_text(row))]
                       + cells + [f"{margin(every, row):+.3g}" + (f" {row['unit']}"
                                                                 if row.get("unit") else ""),
                                  source(run, row, netlists[name]), mark])
    header = ["Row", "Limit"] + list(CORNERS) + ["Margin", "Source", "Status"]
    return list_table(header, entries, [30, 10, 7, 7, 7, 7, 8, 9, 12])


def coil_spirals(text):
    """Spiral inductance (pH) of every coil instance with one, by instance name."""
    spirals = {}
    pattern = re.compile(r"^(x\w+)\s+\S+\s+\S+\s+coil\s+l=([0-9.]+)p?\s", re.IGNORECASE)
    for line in text.splitlines():
        match = pattern.match(line)
        if match and float(match.group(2)) > 0:
            spirals[match.group(1)] = float(match.group(2))
    return spirals


def loop_inductance_ph(radius_um, width_um=COIL_WIDTH):
    """One circular turn of a flat strip, its equivalent wire radius a quarter of its width."""
    if not (radius_um > width_um > 0):
        raise ValueError(f"a loop of radius {radius_um} um and width {width_um} um")
    radius = radius_um * 1e-6
    return 1e12 * MU0 * radius * (math.log(8 * radius_um / (width_um / 4)) - 2)


def loop_radius_um(inductance_ph, width_um=COIL_WIDTH):
    if not inductance_ph > 0:
        raise ValueError(f"inductance {inductance_ph} pH")
    low, high = 1.01 * width_um, 1e4
    if loop_inductance_ph(low, width_um) >= inductance_ph:
        return low
    for _ in range(100):
        middle = 0.5 * (low + high)
        if loop_inductance_ph(middle, width_um) < inductance_ph:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def macro_outline(core_um, spirals):
    """Core with the coils' footprints in one row along its long side."""
    width, height = core_um
    sides = [2 * loop_radius_um(inductance) + COIL_WIDTH + 2 * COIL_CLEAR
             for inductance in spirals.values()]
    if not sides:
        return width, height
    return max(width, sum(sides)), height + max(sides)


def core_outline(path):
    try:
        import klayout.db as db
    except ImportError:
        raise SystemExit("the core outline needs a Python with the klayout module "
                         "($PYTHON_EXE)") from None
    if not Path(path).exists():
        raise SystemExit(f"{path}: missing, run make layout first")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def project_of(root):
    """The checkout that holds signoff's build folder ROOT."""
    return Path(root).resolve().parent.parent


def project_path(path, project):
    """PATH as the project names it, for the generated file's first line."""
    try:
        return Path(path).resolve().relative_to(project).as_posix()
    except ValueError:
        raise SystemExit(f"{path}: outside the project that holds the run") from None


def commit_of(root):
    project = project_of(root)
    result = subprocess.run(["git", "-C", str(project), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{project}: no git commit")
    return result.stdout.strip()


def datasheet(root, run_text, layout_dir, command):
    configs = {path.stem: path for path in Path("signoff").glob("*.toml")
               if not path.name.endswith(".limits.toml")}
    if "caepa60" not in configs:
        raise SystemExit("signoff/caepa60.toml: missing")
    reasons = pending_reasons("signoff/pending")
    parts = [f".. generated by {command}, do not edit", ""]

    # run
    verdicts = ", ".join(f"{name} {json.loads((root / name / 'report.json').read_text())['verdict']}"
                         for name in sorted(configs))
    parts += [".. part: run", "", list_table(["Run", "Commit", "Verdicts"],
                                             [[escape(run_text), commit_of(root), verdicts]])]

    # rows of the whole macro, main and stretch
    rows = config_rows(configs["caepa60"])
    main_rows = {row["name"] for row in rows if not row.get("stretch")}
    stretch_rows = {row["name"] for row in rows if row.get("stretch")}
    parts += [".. part: rows", "",
              row_table(configs["caepa60"], root / "caepa60", main_rows, reasons)]
    parts += [".. part: stretch", "",
              row_table(configs["caepa60"], root / "caepa60", stretch_rows, reasons)]

    # one row for each drawn cell
    blocks = []
    for name in DRAWN:
        if name not in configs:
            raise SystemExit(f"signoff/{name}.toml: missing")
        blocks.append(row_table(configs[name], root / name,
                                {row["name"] for row in config_rows(configs[name])}, reasons))
    parts += [".. part: blocks", "", "\n".join(blocks)]

    # drive steps of the macro bench
    steps = []
    for corner in CORNERS:
        figures = read_figures(root / "caepa60" / "spec" / "macro" / corner / "post.log")
        cells = [corner]
        for k in (1, 2, 3):
            power, flag = figures.get(f"step{k}_pout_dbm"), figures.get(f"step{k}_flag")
            if power is None or flag is None:
                raise SystemExit(f"macro {corner}: step {k} has no output power or FLAG")
            cells.append(f"{power:+.1f} dBm, FLAG {int(flag):02b}")
        steps.append(cells)
    parts += [".. part: steps", "",
              list_table(["Corner", "Step 1", "Step 2", "Step 3 (full drive)"], steps)]

    # area
    report = json.loads((root / "output" / "report.json").read_text())["figures"]
    area = []
    for name in DRAWN:
        if f"{name}.area_um2" not in report:
            raise SystemExit(f"{root / 'output'}: no area of {name}")
        area.append([name, "drawn, signoff's layout figure", f"{report[f'{name}.area_um2']:.0f}",
                     f"{report[f'{name}.wiring_fF']:.0f}"])
    core = core_outline(Path(layout_dir) / "core.gds")
    spirals = coil_spirals(Path("cells/amplifier.spice").read_text())
    macro = macro_outline(core, spirals)
    area.append(["core", f"drawn outline, {core[0]:.1f} x {core[1]:.1f} um",
                 f"{core[0] * core[1]:.0f}", "-"])
    area.append(["macro", f"estimated outline with {len(spirals)} coils, "
                          f"{macro[0]:.0f} x {macro[1]:.0f} um",
                 f"{macro[0] * macro[1]:.0f}", "-"])
    parts += [".. part: area", "",
              list_table(["Cell", "Source", "Area (um2)", "Wiring (fF)"], area)]
    coils = [[name, f"{inductance:g}", f"{2 * loop_radius_um(inductance):.0f}"]
             for name, inductance in spirals.items()]
    parts += [".. part: coils", "",
              list_table(["Coil", "Spiral (pH)", "Loop diameter (um)"], coils)]
    parts += [".. part: end", ""]
    print("\n".join(parts))


def datasheet_command(root, run_text, layout):
    """The command line of the datasheet parts, its folders relative to the project."""
    project = project_of(root)
    return " ".join(["python3 doc/results.py", project_path(root, project), "--datasheet",
                     "--run", shlex.quote(run_text), "--layout", project_path(layout, project)])


# ----------------------------------------------------------------------------
# Time of each bench
# ----------------------------------------------------------------------------
# Every run of signoff writes a NAME.log.cmd file when it starts, and each
# simulation is one process on one core, so the span from that file to the
# last file written in its folder is the run's CPU time as long as the
# machine had a core for every run.

def run_minutes(folder):
    """Minutes from a run folder's first command file to its last file."""
    folder = Path(folder)
    starts = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
    if not starts:
        raise SystemExit(f"{folder}: no command file, not a run folder")
    last = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return (last - min(starts)) / 60


def bench_minutes(run):
    """Runs and minutes of each bench of one configuration's spec check."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: missing, run signoff on the configuration first")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            raise SystemExit(f"{bench}: no run folder")
        found[bench.name] = (len(folders), sum(run_minutes(folder) for folder in folders))
    if not found:
        raise SystemExit(f"{spec}: no bench")
    return found


def cpu_table(root, configs):
    lines = ["| Configuration | Bench | Runs | Minutes |", "|---|---|---|---|"]
    total = 0.0
    for config in configs:
        for bench, (runs, minutes) in bench_minutes(Path(root) / config.stem).items():
            lines.append(f"| {config.stem} | {bench} | {runs} | {minutes:.1f} |")
            total += minutes
    lines.append(f"| all | all benches | | {total:.1f} |")
    print("\n".join(lines))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results tables of a sign-off run.")
    parser.add_argument("root", nargs="?", default="build/signoff", help="signoff's build folder")
    parser.add_argument("--datasheet", action="store_true",
                        help="the datasheet's reStructuredText parts, not the README's tables")
    parser.add_argument("--run", help="words that name the run, for the datasheet")
    parser.add_argument("--layout", help="folder of core.gds (default ROOT/../layout)")
    parser.add_argument("--cpu", action="store_true",
                        help="the minutes of each bench's runs, not the rows")
    args = parser.parse_args(argv)
    root = Path(args.root)

    if args.datasheet:
        if not args.run:
            raise SystemExit("--datasheet needs --run")
        layout = Path(args.layout) if args.layout else root.parent / "layout"
        datasheet(root, args.run, layout, datasheet_command(root, args.run, layout))
        return

    configs = sorted(path for path in Path("signoff").glob("*.toml")
                     if not path.name.endswith(".limits.toml"))
    if not configs:
        raise SystemExit("no configuration in signoff/")
    if args.cpu:
        cpu_table(root, configs)
        return
    for config in configs:
        table(config, root / config.stem)


if __name__ == "__main__":
    main()
