# ----------------------------------------------------------------------------
# summary.py  one bench through signoff sim, with progress
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, os.getcwd())
from doc.results import config_rows

CONFIG   = "signoff/caepa60.toml"
SIGNOFF  = "signoff"
HEADER   = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS = ("met", "missed")


class SummaryError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# signoff's table
# ----------------------------------------------------------------------------

def split_cells(line):
    """Cells of one Markdown table line, with escaped bars kept as text."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|") and len(text) > 1):
        raise SummaryError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", text[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: missing, signoff sim wrote no table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SummaryError(f"{path}: no rows")
    if split_cells(lines[0]) != HEADER:
        raise SummaryError(f"{path}: unexpected header {lines[0]!r}")
    if not all(set(cell) <= set("-: ") for cell in split_cells(lines[1])):
        raise SummaryError(f"{path}: second line is not a rule")

    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(HEADER):
            raise SummaryError(f"{path}: {len(cells)} cells in {line!r}")
        row = dict(zip(HEADER, cells))
        if not row["Row"] or not row["Status"]:
            raise SummaryError(f"{path}: empty row or status in {line!r}")
        rows.append(row)
    return rows


def name_rows(table, spec_rows, bench):
    """Row names for the table's lines, matched on their description.

    Two rows of one bench can share a description (function_typical and
    function), so each match is taken in the order of the configuration.
    """
    pool = [row for row in spec_rows if row.get("figure", "").split(".")[0] == bench]
    names = []
    for line in table:
        match = next((row for row in pool if row.get("about", "") == line["Row"]), None)
        if match is None:
            raise SummaryError(f"no row of bench {bench} is described as {line['Row']!r}")
        pool.remove(match)
        names.append(match["name"])
    return names


def verdict(status):
    return status.split()[0] if status.split()[0] in VERDICTS else None


def format_table(table, names, shown=None, where=False):
    """Plain text table: row, worst value, limit and signoff's status."""
    lines = []
    for name, line in zip(names, table):
        if shown is not None and name not in shown and verdict(line["Status"]) == "met":
            continue
        unit = f" {line['Unit']}" if line["Unit"] else ""
        value = f"{line['Worst']}{unit}" if line["Worst"] else "-"
        at = f" ({line['Where']})" if where and line["Where"] else ""
        lines.append((name, value + at, line["Limit"] + unit, line["Status"]))
    heading = ("Row", "Value", "Limit", "Status")
    widths = [max(len(entry[k]) for entry in lines + [heading]) for k in range(3)]
    text = []
    for entry in [heading] + lines:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(entry, widths))
                    + "  " + entry[3])
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def live_commands():
    """Command lines of the processes now running."""
    commands = []
    for path in Path("/proc").glob("[0-9]*/cmdline"):
        try:
            commands.append(path.read_bytes().replace(b"\0", b" ").decode(errors="replace"))
        except OSError:
            continue
    return commands


def run_states(folder, since, commands):
    """Finished and running runs of one bench.

    signoff prints its line for each run only when it exits, because its
    output is not a terminal, so a run counts as running while a process
    holds its deck and as finished once it has a log and no such process.
    """
    finished, running = [], []
    if not folder.is_dir():
        return finished, running
    for run in sorted(folder.iterdir()):
        deck = run / "run.sp"
        if not deck.exists() or run.stat().st_mtime < since:
            continue
        if any(str(deck.resolve()) in command for command in commands):
            running.append(run.name)
        elif (run / "run.log").exists():
            finished.append(run.name)
    return finished, running


def minutes(seconds):
    return f"{int(seconds // 60)}:{int(seconds % 60):02d}"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one bench through signoff sim and "
                                                 "print its rows with signoff's status.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    parser.add_argument("--rows", help="rows to print, with commas; rows not met always print")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at a time")
    parser.add_argument("--every", type=float, default=60, help="seconds between progress lines")
    args = parser.parse_args(argv)

    out = Path("build/signoff") / f"caepa60.sim.{args.bench}"
    log = Path("build/sim") / f"{args.bench}_{args.corner.replace(',', '_')}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = [SIGNOFF, "sim", CONFIG, args.bench, "--corner", args.corner,
               "--samples", "0", "-j", str(args.jobs)]
    print(" ".join(command))
    print(f"log: {log}")
    sys.stdout.flush()

    # signoff prints every figure of a run, internal meas values too, so
    # its output goes to the log and only its table is printed
    start = time.time()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
        next_report = start + args.every
        while process.poll() is None:
            time.sleep(1)
            if time.time() >= next_report:
                next_report += args.every
                done, running = run_states(out / "spec" / args.bench, start, live_commands())
                print(f"  {minutes(time.time() - start)} elapsed, {args.bench} finished: "
                      f"{', '.join(done) or 'none'}; running: {', '.join(running) or 'none'}",
                      flush=True)
    status = process.returncode
    print(f"signoff sim exited with {status} after {minutes(time.time() - start)}")

    # exit 0 is every row met, 1 a missed row or a failed run, 2 a
    # configuration that can't be read; a failed run leaves its rows
    # 'not measured', so the table tells the two apart
    try:
        path = out / "spec" / "table.md"
        if path.exists() and path.stat().st_mtime < start:
            raise SummaryError(f"{path} is older than this run")
        table = read_table(path)
        names = name_rows(table, config_rows(Path(CONFIG)), args.bench)
    except SummaryError as error:
        print(f"error: {error}")
        print(log.read_text()[-2000:] if log.exists() else "")
        return 1
    shown = set(args.rows.split(",")) if args.rows else None
    print()
    print(format_table(table, names, shown, where="," in args.corner))
    print()
    for line in log.read_text().splitlines():
        if line.startswith("Not a sign-off."):
            print(line)
    print(f"table: {out / 'spec' / 'table.md'}")

    unjudged = [name for name, line in zip(names, table) if verdict(line["Status"]) is None]
    missed = [name for name, line in zip(names, table) if verdict(line["Status"]) == "missed"
              and "(stretch)" not in line["Status"]]
    if unjudged or status not in (0, 1) or (status == 1 and not missed):
        for line in log.read_text().splitlines():
            if "; see " in line and not line.startswith("row "):
                print(line)
        print(f"error: the simulation failed (exit {status}, "
              f"{len(unjudged)} rows not judged)")
        return 1
    if missed:
        print(f"missed: {', '.join(missed)}. This run is not a sign-off, make test is.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
