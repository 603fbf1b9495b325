# ----------------------------------------------------------------------------
# test_measure_waveform.py  wrdata reader and transient reductions
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure.errors import WaveformError
from measure.waveform import (fundamental, power_dbm, read_wrdata, subckt_devices,
                              terminal_stress, window_mean, window_peak)

CASES     = Path(__file__).parent / "cases"
FREQUENCY = 60.5e9
PERIOD    = 1 / FREQUENCY


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reads_real_transient():
    data = read_wrdata(CASES / "wrdata_tran.txt", ["V(OUT)", "i(v1)"])

    assert data["time"][3] == 4e-13
    assert data["V(OUT)"][4] == 5.00008244e-01
    assert data["i(v1)"][5] == -3.95707373e-05
    assert not np.iscomplexobj(data["V(OUT)"])
    assert len(data["time"]) == 6


def test_reads_complex_sp():
    data = read_wrdata(CASES / "wrdata_sp.txt", ["S_2_1", "S_1_2"])

    assert data["frequency"][2] == 6.05e10
    assert data["S_2_1"][2] == complex(-2.16954938, 7.50957766e-01)
    assert data["S_1_2"][2] == complex(1.09144182e-02, 3.31546246e-02)


@pytest.mark.parametrize("name, message", [
    ("wrdata_cut_row.txt",        "has 3 columns, header has 4"),
    ("wrdata_text_cell.txt",      "holds 'ERROR'"),
    ("wrdata_missing_column.txt", "has 3 columns, header has 4"),
    ("wrdata_empty.txt",          "empty"),
    ("wrdata_nan.txt",            "not finite"),
    ("wrdata_header_only.txt",    "0 rows"),
    ("wrdata_scale_repeat.txt",   "does not increase"),
    ("wrdata_no_names.txt",       "no vector names"),
])
def test_damaged_file_fails(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, ["v(out)"])


def test_missing_file_fails():
    with pytest.raises(WaveformError, match="cannot be read"):
        read_wrdata(CASES / "absent.txt", ["v(out)"])


def test_missing_vector_fails():
    with pytest.raises(WaveformError, match="no vector v\\(rfout\\)"):
        read_wrdata(CASES / "wrdata_tran.txt", ["v(out)", "v(rfout)"])


def test_short_file_fails():
    with pytest.raises(WaveformError, match="6 rows, at least 10"):
        read_wrdata(CASES / "wrdata_tran.txt", ["v(out)"], min_rows=10)


# ----------------------------------------------------------------------------
# Fundamental
# ----------------------------------------------------------------------------

def _uneven_grid(cycles, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, size=40 * cycles)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times * (cycles * PERIOD / times[-1])


def _carrier(t, third=0.0):
    return (1.2
            + 0.8 * np.cos(2 * np.pi * FREQUENCY * t + 0.7)
            + third * np.cos(2 * np.pi * 3 * FREQUENCY * t - 1.1))


def test_fundamental_amplitude_and_phase():
    t = _uneven_grid(24)
    phasor = fundamental(t, _carrier(t), FREQUENCY, 3.3 * PERIOD, 21.9 * PERIOD)

    assert abs(phasor) == pytest.approx(0.8, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-4)


def test_fundamental_rejects_harmonic():
    t = _uneven_grid(24)
    clean = fundamental(t, _carrier(t), FREQUENCY, 3.3 * PERIOD, 21.9 * PERIOD)
    dirty = fundamental(t, _carrier(t, third=0.5), FREQUENCY, 3.3 * PERIOD, 21.9 * PERIOD)
    third = fundamental(t, _carrier(t, third=0.5), 3 * FREQUENCY, 3 * PERIOD, 21 * PERIOD)

    assert abs(dirty - clean) < 1e-4
    assert abs(third) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(third) == pytest.approx(-1.1, abs=1e-3)


def test_fundamental_window_checks():
    t = _uneven_grid(24)
    v = _carrier(t)

    with pytest.raises(WaveformError, match="outside the data"):
        fundamental(t, v, FREQUENCY, 20 * PERIOD, 30 * PERIOD)
    with pytest.raises(WaveformError, match="no whole cycle"):
        fundamental(t, v, FREQUENCY, 2 * PERIOD, 2.9 * PERIOD)
    with pytest.raises(WaveformError, match="at least 64"):
        fundamental(t, v, FREQUENCY, 2 * PERIOD, 12 * PERIOD, points_per_cycle=32)
    with pytest.raises(WaveformError, match="does not increase"):
        fundamental(t[::-1], v, FREQUENCY, 2 * PERIOD, 12 * PERIOD)


# ----------------------------------------------------------------------------
# Window mean and peak
# ----------------------------------------------------------------------------

def test_window_mean_is_time_weighted():
    t = np.concatenate((np.linspace(0, 1, 101), [2.0, 3.0, 4.0]))

    assert window_mean(t, t, 0.0, 4.0) == pytest.approx(2.0, rel=1e-12)
    assert window_mean(t, t, 0.5, 3.5) == pytest.approx(2.0, rel=1e-12)


def test_window_peak_takes_interpolated_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 3.0, 1.0, 2.0, 5.0])

    assert window_peak(t, v, 1.5, 3.5) == pytest.approx(3.5)
    assert window_peak(t, v[::-1], 0.5, 2.5) == pytest.approx(3.5)
    assert window_peak(t, v, 0.5, 1.5) == pytest.approx(3.0)


def test_window_checks():
    t = np.linspace(0, 1, 11)

    with pytest.raises(WaveformError, match="outside the data"):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(WaveformError, match="outside the data"):
        window_peak(t, t, -0.1, 0.5)
    with pytest.raises(WaveformError, match="empty"):
        window_mean(t, t, 0.6, 0.4)
    with pytest.raises(WaveformError, match="not finite"):
        window_peak(t, np.full(11, np.nan), 0.2, 0.4)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_dbm():
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert power_dbm(0.6j) == pytest.approx(5.563025, abs=1e-6)
    assert power_dbm(1.0, ohms=100) == pytest.approx(6.989700, abs=1e-6)

    with pytest.raises(WaveformError):
        power_dbm(0.0)


# ----------------------------------------------------------------------------
# Device terminals
# ----------------------------------------------------------------------------

NETLIST = """title line
.subckt inner a b gnd
xm1 a b n1 gnd sg13_lv_nmos w=1u
+ l=0.13u
xm2 n1 b gnd gnd sg13_lv_pmos w=1u l=0.13u $ second device
xr1 a n1 gnd rppd w=1u l=1u
.ends inner
.subckt outer p q vss
x1 p q vss inner
xm3 q p mid vss sg13_lv_nmos w=2u l=0.13u
* xm9 q p q vss sg13_lv_nmos
.ends
xtop in out 0 outer
XKIT out in gnd gnd SG13_LV_NMOS w=1u l=0.13u
"""
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def test_devices_are_flattened_with_ngspice_names():
    devices = dict(subckt_devices(NETLIST, MODELS))

    assert devices == {
        "xtop.x1.xm1": ["in", "out", "xtop.x1.n1", "0"],
        "xtop.x1.xm2": ["xtop.x1.n1", "out", "0", "0"],
        "xtop.xm3":    ["out", "in", "xtop.mid", "0"],
        "xkit":        ["out", "in", "0", "0"],
    }


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nxm1 x x x x sg13_lv_nmos\n", "not closed"),
    (".ends\n", "without .subckt"),
    ("+ l=1u\n", "continuation"),
    (".subckt a x\n.ends\nx1 p q a\n", "2 nodes, a has 1 ports"),
])
def test_broken_netlist_fails(text, message):
    with pytest.raises(WaveformError, match=message):
        subckt_devices(text, MODELS)


def test_worst_terminal_pair_either_order():
    devices = [("xa", ["d1", "g1", "s1", "0"]), ("xb", ["d2", "g2", "0", "0"])]
    traces = {"d1": np.array([0.0, 1.2, 1.2]), "g1": np.array([0.0, 0.3, 1.0]),
              "s1": np.array([0.0, 0.1, 0.2]), "d2": np.array([0.0, 0.0, 0.1]),
              "g2": np.array([0.0, -0.95, 0.5])}

    worst, each = terminal_stress(traces, devices)
    assert worst == ("xb", (1, 2), pytest.approx(0.95))
    assert each == {"xa": pytest.approx(0.9), "xb": pytest.approx(0.95)}

    worst, _ = terminal_stress(traces, devices[::-1])
    assert worst == ("xb", (1, 2), pytest.approx(0.95))

    traces["d1"] = np.array([0.0, -1.2, 0.0])
    worst, _ = terminal_stress(traces, devices)
    assert worst == ("xa", (1, 0), pytest.approx(1.5))


def test_terminal_stress_checks():
    devices = [("xa", ["d", "g", "s", "0"])]
    flat = np.zeros(3)

    with pytest.raises(WaveformError, match="no trace of net s"):
        terminal_stress({"d": flat, "g": flat}, devices)
    with pytest.raises(WaveformError, match="differs in length"):
        terminal_stress({"d": flat, "g": flat, "s": np.zeros(4)}, devices)
    with pytest.raises(WaveformError, match="not finite"):
        terminal_stress({"d": flat, "g": np.full(3, np.nan), "s": flat}, devices)
    with pytest.raises(WaveformError, match="no devices"):
        terminal_stress({"d": flat}, [])
