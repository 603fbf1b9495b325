# ----------------------------------------------------------------------------
# plots.py  datasheet plots from the benches' run folders
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import compression, sparams, waveform
from measure.errors import MeasureError

CORNERS      = ("tt", "slow_hot", "slow_cold", "fast_cold")
COLOURS      = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple",
                "fast_cold": "tab:green"}
MODEL_HEADER = ["pin_dbm", "pout_dbm", "gain_db", "pae_pct"]
BAND_GHZ     = (59.0, 62.0)
GAIN_MIN_DB  = 10.0
S11_MAX_DB   = -8.0
PAE_MIN_PCT  = 6.0
WINDOW_DBM   = (-5.0, 2.0)
SENTINEL     = 1e29                 # compression.sp's value for a failed meas
DPI          = 100

# kinds of compression level, as compression.sp writes them
SMALL, DETECTOR, SCAN, SETTLED = 0, 1, 2, 3
LEVEL_COLUMNS = ("kind", "pin_dbm", "sin_last", "cos_last", "pin_last", "icc_last", "vcc_volts")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(MeasureError):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(root, bench, corner, whole=False):
    """Run folder of one bench at one corner, of signoff sim or of a whole run."""
    base = Path(root) / ("caepa60" if whole else f"caepa60.sim.{bench}") / "spec" / bench
    folder = base / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing, run the {bench} bench at {corner} first")
    return folder


def read_figures(path):
    """'name = number' lines of a bench log; other lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} is {text}")
        if name in found:
            raise PlotError(f"{path}: {name} appears twice")
        found[name] = value
    return found


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{source}: no {', '.join(missing)}")
    return [figures[name] for name in names]


# ----------------------------------------------------------------------------
# Bench data
# ----------------------------------------------------------------------------

def sparams_curves(folder):
    """Frequency (GHz), |S21| and |S11| (dB) of one sparams run."""
    network = sparams.read_network(Path(folder) / "sparams.txt")
    return network.f / 1e9, network.s_db[:, 1, 0], network.s_db[:, 0, 0]


def compression_levels(folder):
    """Input power, output power (dBm) and PAE (%) of every held level.

    Scan levels last 0.6 ns, too short for the stage to settle, so only the
    small-signal, detector and settled levels are returned, by input power.
    """
    data = waveform.read_wrdata(Path(folder) / "compression.txt", LEVEL_COLUMNS)
    kind = data["kind"]
    held = (kind == SMALL) | (kind == DETECTOR) | (kind == SETTLED)
    if np.count_nonzero(held) < 3:
        raise PlotError(f"{folder}: {np.count_nonzero(held)} held levels, at least 3 needed")
    for name in LEVEL_COLUMNS[1:]:
        if (np.abs(data[name][held]) >= SENTINEL).any():
            raise PlotError(f"{folder}: a meas of {name} failed in the deck")
    pin = data["pin_dbm"][held]
    pout = waveform.power_dbm(2 * np.hypot(data["sin_last"][held], data["cos_last"][held]))
    supply = data["icc_last"][held] * data["vcc_volts"][held]
    pae = np.array([compression.pae_pct(1e-3 * 10 ** (p / 10), i, d)
                    for p, i, d in zip(pout, data["pin_last"][held], supply)])
    order = np.argsort(pin)
    return pin[order], pout[order], pae[order]


def detector_curve(folder):
    """Output power (dBm) and reading (mV) of each step, and the two edges (dBm)."""
    source = Path(folder) / "post.log"
    figures = read_figures(source)
    steps = sorted((int(name[len("pout_dbm_") + 1:]) * (-1 if name[9] == "m" else 1), name[9:])
                   for name in figures if re.fullmatch(r"pout_dbm_[mp]\d+", name))
    if len(steps) < 2:
        raise PlotError(f"{source}: {len(steps)} detector steps")
    pout = np.array(need(figures, [f"pout_dbm_{tag}" for _, tag in steps], source))
    reading = np.array(need(figures, [f"reading_mv_{tag}" for _, tag in steps], source))
    edges = need(figures, ["edge_low_dbm", "edge_high_dbm"], source)
    return pout, reading, edges


def read_model(path):
    """Model sweep: a comment line, a header line, then numbers by column."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing, the model's sweep for this corner is not written")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("#"):
        raise PlotError(f"{path}: needs a comment line, a header and at least two rows")
    rows = list(csv.reader(lines[1:]))
    if [name.strip() for name in rows[0]] != MODEL_HEADER:
        raise PlotError(f"{path}: header {lines[1]!r}, expected {','.join(MODEL_HEADER)}")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(MODEL_HEADER):
        raise PlotError(f"{path}: rows of unequal length")
    if not np.isfinite(values).all():
        raise PlotError(f"{path}: a value is not finite")
    if (np.diff(values[:, 0]) <= 0).any():
        raise PlotError(f"{path}: pin_dbm does not rise")
    return {name: values[:, k] for k, name in enumerate(MODEL_HEADER)}


def provenance(root):
    """Commit of the project that holds the run folders, marked when edited."""
    project = Path(root).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "-C", str(project), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        edited = subprocess.run(["git", "-C", str(project), "status", "--porcelain", "--",
                                 "cells", "benches", "signoff", "measure", "layout", "rtl"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"{project}: no git commit ({error})") from None
    return commit + (" with local edits" if edited else "")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def finish(figure, text, out):
    """Caption at the foot, layout above it, and the file."""
    lines = textwrap.wrap(text, int(figure.get_figwidth() * 14))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.1 * len(lines) / figure.get_figheight(), 1, 1))
    figure.savefig(out, dpi=DPI, pil_kwargs={"optimize": True})


def plot_sparams(root, whole, made, out):
    import matplotlib.pyplot as plt

    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        frequency, s21, s11 = sparams_curves(run_folder(root, "sparams", corner, whole))
        gain.plot(frequency, s21, color=COLOURS[corner], label=corner)
        match.plot(frequency, s11, color=COLOURS[corner], label=corner)
    for axes, limit, name in ((gain, GAIN_MIN_DB, "|S21| (dB)"), (match, S11_MAX_DB, "|S11| (dB)")):
        axes.axvspan(*BAND_GHZ, color="0.85", zorder=0)
        axes.hlines(limit, *BAND_GHZ, color="k", linestyles="dashed", label="limit")
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(name)
        axes.set_xlim(0, 120)
        axes.grid(alpha=0.3)
    gain.set_ylim(-30, 30)
    match.set_ylim(-30, 0)
    gain.legend(fontsize=7, loc="lower right")
    figure.suptitle("Small-signal gain and input match, 59 to 62 GHz shaded", fontsize=10)
    finish(figure, made, out)
    plt.close(figure)


def plot_compression(root, whole, made, out, curves):
    import matplotlib.pyplot as plt

    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        folder = run_folder(root, "compression", corner, whole)
        pin, pout, pae = compression_levels(folder)

        # the small-signal level sits about 30 dB under the rest
        pin, pout, pae = pin[1:], pout[1:], pae[1:]
        p1db_out, p1db_in = need(read_figures(folder / "post.log"),
                                 ["p1db_dbm", "p1db_input_dbm"], folder / "post.log")
        curve = curves.get(corner)
        colour = COLOURS[corner]
        power.plot(pin, pout, "o-", color=colour, markersize=3, label=corner)
        power.plot(p1db_in, p1db_out, "x", color=colour, markersize=8)
        efficiency.plot(pin, pae, "o-", color=colour, markersize=3, label=corner)
        if curve is not None:
            shown = curve["pin_dbm"] >= pin[0] - 2
            power.plot(curve["pin_dbm"][shown], curve["pout_dbm"][shown], "--", color=colour,
                       linewidth=1)
            efficiency.plot(curve["pin_dbm"][shown], curve["pae_pct"][shown], "--", color=colour,
                            linewidth=1)
    efficiency.axhline(PAE_MIN_PCT, color="k", linestyle="dotted", label="PAE limit")
    for axes, name in ((power, "output power (dBm)"), (efficiency, "PAE (%)")):
        axes.set_xlabel("available input power (dBm)")
        axes.set_ylabel(name)
        axes.grid(alpha=0.3)
    power.legend(fontsize=7, loc="lower right")
    efficiency.legend(fontsize=7, loc="upper left")
    kind = ("dots: transistor levels, x: P1dB, dashed: model" if curves
            else "dots: transistor levels, x: P1dB, no model curve drawn")
    figure.suptitle(f"Output power and PAE at 60.5 GHz ({kind})", fontsize=10)
    finish(figure, made, out)
    plt.close(figure)


def plot_detector(root, whole, made, out):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        pout, reading, edges = detector_curve(run_folder(root, "detector", corner, whole))
        colour = COLOURS[corner]
        axes.plot(pout, reading, "o-", color=colour, markersize=3, label=corner)
        axes.plot(edges, np.interp(edges, pout, reading), "D", color=colour, markersize=5,
                  markerfacecolor="none")
    for edge in WINDOW_DBM:
        axes.axvline(edge, color="k", linestyle="dashed")
    axes.set_xlabel("output power at RFOUT (dBm)")
    axes.set_ylabel("V(DET_P) - V(DET_N) (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.suptitle("Detector reading, window edges -5 and +2 dBm dashed,\n"
                    "each corner's tap crossings as open diamonds", fontsize=10)
    finish(figure, made, out)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of the "
                                                 "sparams, compression and detector benches.")
    parser.add_argument("--runs", default="build/signoff", help="signoff's build folder")
    parser.add_argument("--whole", action="store_true",
                        help="read the folders of a whole signoff run, not of signoff sim")
    parser.add_argument("--model", default="doc/model", help="folder of pout_CORNER.csv")
    parser.add_argument("--no-model", action="store_true", help="draw the transistor curves alone")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--made-by", default=None, help="command named in the captions")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    try:
        return plot_all(args, argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def plot_all(args, argv):
    # every model sweep is read first, so a missing one stops before any plot
    curves = {} if args.no_model else {
        corner: read_model(Path(args.model) / f"pout_{corner}.csv") for corner in CORNERS}

    command = "python3 " + " ".join(["doc/plots.py"] + (argv or sys.argv[1:]))
    made = f"made by {(args.made_by or command).strip()} at commit {provenance(args.runs)}"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    plot_sparams(args.runs, args.whole, made, out / "plot_sparams.png")
    plot_detector(args.runs, args.whole, made, out / "plot_detector.png")
    plot_compression(args.runs, args.whole, made, out / "plot_compression.png", curves)
    for name in ("plot_sparams.png", "plot_detector.png", "plot_compression.png"):
        print(f"{out / name}: {(out / name).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
