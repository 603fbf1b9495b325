# ----------------------------------------------------------------------------
# startup_post.py  quiescent ratios and gate stress in both power-up orders
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import waveform, worst
from measure.errors import MeasureError

DRIVER_MA = 7.2                     # design idle currents, reference current times emitters
OUTPUT_MA = 18.0
SENTINEL  = 1e29
MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
ORDERS    = ("supplies_first", "iref_first")
PAIRS     = {(1, 2): "gate-source", (1, 0): "gate-drain"}

COLUMNS = ("drv_on", "out_on", "drv_off", "out_off")

run = Path(os.environ["SIGNOFF_DIR"])
data = waveform.read_wrdata(run / "startup.txt", COLUMNS)
if data["order"].size != 2:
    raise MeasureError("startup.txt needs both power-up orders")
for name in COLUMNS:
    if (np.abs(data[name]) >= SENTINEL).any():
        raise MeasureError(f"a meas of {name} failed in the deck")

# Each stage against its own design value, so a dead driver cannot hide
# behind a healthy output stage.
ratios = np.concatenate([1e3 * data["drv_on"] / DRIVER_MA, 1e3 * data["out_on"] / OUTPUT_MA])
for name, value in zip(("driver_supplies_first", "driver_iref_first",
                        "output_supplies_first", "output_iref_first"), ratios):
    print(f"# {name}: {value:.3f}")

# ----------------------------------------------------------------------------
# Gate stress
# ----------------------------------------------------------------------------
# The devices come from the simulated netlist itself, so a device added to
# any cell, or a kit cell added to the bench, is judged without an edit here.
netlist = "\n".join((run / name).read_text() for name in ("run.sp", "cells.spice"))
devices = waveform.subckt_devices(netlist, MODELS)
if not devices:
    raise MeasureError("the netlist holds no sg13_lv device")
nets = sorted({net for _, terminals in devices for net in terminals[:3]} - {"0"})

stress = []
for order in ORDERS:
    traces = waveform.read_wrdata(run / f"startup_nodes_{order}.txt", nets)
    (path, pair, volts), _ = waveform.terminal_stress(traces, devices, pairs=tuple(PAIRS))
    print(f"# {order}: {PAIRS[pair]} {volts:.3f} V at {path}")
    stress.append(volts)
print(f"# sg13_lv devices judged: {len(devices)}")

print(f"iq_ratio = {worst.farthest_from_one_log(ratios):.4f}")
print(f"iq_off_ua = {1e6 * worst.greatest(data['drv_off'] + data['out_off']):.4f}")
print(f"vgs_max_v = {worst.greatest(stress):.4f}")
