# ----------------------------------------------------------------------------
# test_measure_model_sv.py  the SystemVerilog model against its equations
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.model_fit import (detector_reading, load_shift_law, rapp, read_sweep,
                               resonance_db, supply_current)

ROOT    = Path(__file__).parent.parent
PARAMS  = ROOT / "tests" / "cases" / "model_params"
SOURCES = ["model/caepa60_model.sv", "model/caepa60_model_tb.sv", "rtl/caepa60_test.sv"]


def _compile(tmp_path, params=PARAMS):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    target = tmp_path / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(params), "-s", "caepa60_model_tb",
                             "-o", str(target)] + [str(ROOT / name) for name in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(result.stdout + result.stderr)
    return target


def _sweep(tmp_path, model, kind, start, step, count, columns, **extra):
    out = tmp_path / f"{kind}.csv"
    arguments = [f"+sweep={kind}", f"+start={start}", f"+step={step}", f"+count={count}",
                 f"+out={out}"] + [f"+{key}={value}" for key, value in extra.items()]
    result = subprocess.run(["vvp", "-n", str(model)] + arguments, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_sweep(out, columns)


def _stage(vin, gain, vsat):
    return rapp(vin, gain, 0.0, vsat, 2.0)


def test_power_sweep_follows_the_cascade(tmp_path):
    model = _compile(tmp_path)
    data = _sweep(tmp_path, model, "power", -40, 1, 41, ("pin_dbm", "pout_dbm", "gain_db", "pae_pct"),
                  freq=60.5e9)
    pin_w = 1e-3 * 10 ** (data["pin_dbm"] / 10)
    emf = np.sqrt(400 * pin_w)
    interstage = _stage(emf, 2.0, 100.0)
    vout = _stage(interstage, 2.5, 1.0)
    pout_w = vout ** 2 / 100
    assert data["pout_dbm"] == pytest.approx(10 * np.log10(pout_w / 1e-3), abs=2e-4)

    # 20 log(2 x 2 x 2.5) small-signal, 1 dB down at a known drive
    assert data["gain_db"][0] == pytest.approx(20.0, abs=1e-3)
    current = 0.008 + supply_current(interstage, 0.020, 0.010, 0.4, 3.0)
    assert data["pae_pct"] == pytest.approx(100 * (pout_w - pin_w) / (1.2 * current), rel=2e-3, abs=2e-3)


def test_interstage_follows_the_load_shift(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    text = (PARAMS / "caepa60_params.svh").read_text()
    (params / "caepa60_params.svh").write_text(
        text.replace("lmax_out = 0.0;", "lmax_out = 1.0;"))
    model = _compile(tmp_path, params)
    data = _sweep(tmp_path, model, "power", -20, 2, 11, ("pin_dbm", "pout_dbm", "gain_db", "pae_pct"),
                  freq=60.5e9)
    driver = _stage(np.sqrt(0.4 * 10 ** (data["pin_dbm"] / 10)), 2.0, 100.0)

    # v = v_drv 10^(l(v)/20) by bisection, independent of the model's iteration
    low, high = driver.copy(), driver * 10 ** (1.0 / 20)
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = middle > driver * 10 ** (load_shift_law(middle, 1.0, 0.3, 4.0) / 20)
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    vout = _stage(0.5 * (low + high), 2.5, 1.0)
    assert data["pout_dbm"] == pytest.approx(10 * np.log10(vout ** 2 / 100 / 1e-3), abs=2e-4)


def test_frequency_sweep_follows_the_resonances(tmp_path):
    model = _compile(tmp_path)
    data = _sweep(tmp_path, model, "frequency", 50e9, 1e9, 21, ("freq_ghz", "gain_db"), pin=-60)
    expected = 20 * np.log10(2) + resonance_db(1e9 * data["freq_ghz"], 2.0, (60.5e9,), (2.0,)) \
        + 20 * np.log10(2.5)
    assert data["gain_db"] == pytest.approx(expected, abs=2e-3)
    assert data["freq_ghz"][np.argmax(data["gain_db"])] == pytest.approx(60.5, abs=0.6)


def test_detector_sweep_and_window_codes(tmp_path):
    model = _compile(tmp_path)
    data = _sweep(tmp_path, model, "detector", -10, 0.5, 37, ("pout_dbm", "reading_mv", "flag"))
    vout = np.sqrt(0.1 * 10 ** (data["pout_dbm"] / 10))
    reading = detector_reading(vout, 0.034, 0.7, 0.029)
    assert data["reading_mv"] == pytest.approx(1e3 * reading, abs=2e-3)

    # FLAG is printed as two binary digits, read here as a decimal number
    expected = np.where(reading > 0.250, 11, np.where(reading > 0.110, 10, 1))
    assert (data["flag"] == expected).all()
    assert {1, 10, 11} <= set(data["flag"].astype(int))


def test_missing_parameter_stops_the_compilation(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    text = (PARAMS / "caepa60_params.svh").read_text()
    (params / "caepa60_params.svh").write_text(
        "\n".join(line for line in text.splitlines() if "vsat_out" not in line) + "\n")
    with pytest.raises(AssertionError):
        _compile(tmp_path, params)


def test_unknown_sweep_fails(tmp_path):
    model = _compile(tmp_path)
    result = subprocess.run(["vvp", "-n", str(model), "+sweep=noise", "+start=0", "+step=1",
                             "+count=1", f"+out={tmp_path / 'x.csv'}"], capture_output=True, text=True)
    assert result.returncode != 0
