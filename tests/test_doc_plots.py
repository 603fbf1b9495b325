# ----------------------------------------------------------------------------
# test_doc_plots.py  run folder readers of the datasheet plots
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from doc.plots import (PlotError, compression_levels, detector_curve, main, read_figures,
                       read_model, run_folder, sparams_curves)
from measure.errors import MeasureError

CASES = Path(__file__).parent / "cases" / "plots"


# ----------------------------------------------------------------------------
# Run folders and figure lines
# ----------------------------------------------------------------------------

def test_run_folder_of_sim_and_whole_run(tmp_path):
    (tmp_path / "caepa60.sim.detector/spec/detector/tt").mkdir(parents=True)
    (tmp_path / "caepa60/spec/detector/slow_hot").mkdir(parents=True)

    assert run_folder(tmp_path, "detector", "tt").name == "tt"
    assert run_folder(tmp_path, "detector", "slow_hot", whole=True).name == "slow_hot"
    with pytest.raises(PlotError):
        run_folder(tmp_path, "detector", "slow_hot")
    with pytest.raises(PlotError):
        run_folder(tmp_path, "detector", "tt", whole=True)


def test_figures_skip_comments(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("# level table\np1db_dbm = 6.3057\nvce_peak_v=1.3\n")

    assert read_figures(path) == {"p1db_dbm": 6.3057, "vce_peak_v": 1.3}


@pytest.mark.parametrize("text", ["p1db_dbm = 6.3\np1db_dbm = 6.4\n", "p1db_dbm = six\n",
                                  "p1db_dbm = nan\n"])
def test_figures_garbled_fail(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)

    with pytest.raises(PlotError):
        read_figures(path)


def test_figures_missing_fail(tmp_path):
    with pytest.raises(PlotError):
        read_figures(tmp_path / "post.log")


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def test_sparams_known_gain_and_match():
    frequency, s21, s11 = sparams_curves(CASES / "sparams")

    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(120.0)
    assert s21 == pytest.approx(np.full(5, 6.0206), abs=1e-3)
    assert s11 == pytest.approx(np.full(5, -6.0206), abs=1e-3)


def test_sparams_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        sparams_curves(tmp_path)


# ----------------------------------------------------------------------------
# Compression levels
# ----------------------------------------------------------------------------

def test_compression_held_levels_by_input_power():
    pin, pout, pae = compression_levels(CASES / "compression")

    assert list(pin) == [-40.0, -20.0, -12.0, -10.0]
    assert pout == pytest.approx([-23.979, -3.979, 2.041, 10.0], abs=1e-3)
    assert pae[1] == pytest.approx(100 * (4e-4 - 1e-5) / 0.024)
    assert pae[2] == pytest.approx(100 * (1.6e-3 - 6.3e-5) / 0.03)
    assert pae[3] == pytest.approx(100 * (1e-2 - 1e-4) / 0.036)


def test_compression_failed_meas_fails(tmp_path):
    folder = tmp_path / "compression"
    shutil.copytree(CASES / "compression", folder)
    path = folder / "compression.txt"
    lines = path.read_text().splitlines()
    cells = lines[5].split()
    cells[3] = "1.0000000000e+30"
    lines[5] = " " + "  ".join(cells)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(PlotError):
        compression_levels(folder)


def test_compression_truncated_fails(tmp_path):
    folder = tmp_path / "compression"
    folder.mkdir()
    lines = (CASES / "compression" / "compression.txt").read_text().splitlines()
    (folder / "compression.txt").write_text("\n".join(lines[:4]) + "\n")

    with pytest.raises(PlotError):
        compression_levels(folder)


def test_compression_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        compression_levels(tmp_path)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def test_detector_steps_in_level_order():
    pout, reading, edges = detector_curve(CASES / "detector")

    assert list(pout) == [-5.2, 0.1, 1.0]
    assert list(reading) == [110.0, 195.0, 220.0]
    assert edges == [-5.3, 1.8]


def test_detector_missing_edge_fails(tmp_path):
    text = (CASES / "detector" / "post.log").read_text()
    (tmp_path / "post.log").write_text(text.replace("edge_high_dbm = 1.8\n", ""))

    with pytest.raises(PlotError):
        detector_curve(tmp_path)


def test_detector_missing_reading_fails(tmp_path):
    text = (CASES / "detector" / "post.log").read_text()
    (tmp_path / "post.log").write_text(text.replace("reading_mv_p0 = 195.0\n", ""))

    with pytest.raises(PlotError):
        detector_curve(tmp_path)


# ----------------------------------------------------------------------------
# Model sweep
# ----------------------------------------------------------------------------

def test_model_columns():
    curve = read_model(CASES / "model" / "pout_tt.csv")

    assert list(curve["pin_dbm"]) == [-20, -15, -10]
    assert list(curve["pout_dbm"]) == [-3, 1.8, 5.5]
    assert list(curve["pae_pct"]) == [1.5, 4.0, 9.0]


def test_model_missing_fails(tmp_path):
    with pytest.raises(PlotError):
        read_model(tmp_path / "pout_tt.csv")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],                                            # no comment line
    lambda lines: [lines[0], "pin_dbm,gain_db,pout_dbm,pae_pct"] + lines[2:],   # swapped
    lambda lines: lines[:3],                                            # one row
    lambda lines: lines[:3] + ["-10,5.5,x,9.0"],                        # not a number
    lambda lines: lines[:3] + ["-10,5.5,15.5"],                         # short row
    lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:],         # input falls
])
def test_model_garbled_fails(tmp_path, edit):
    lines = (CASES / "model" / "pout_tt.csv").read_text().splitlines()
    path = tmp_path / "pout_tt.csv"
    path.write_text("\n".join(edit(lines)) + "\n")

    with pytest.raises(PlotError):
        read_model(path)


def test_missing_model_stops_before_any_plot(tmp_path, capsys):
    model = tmp_path / "model"
    model.mkdir()
    (model / "pout_tt.csv").write_text((CASES / "model" / "pout_tt.csv").read_text())
    out = tmp_path / "out"

    assert main(["--runs", str(tmp_path), "--model", str(model), "--out", str(out)]) == 1
    assert "pout_slow_hot.csv" in capsys.readouterr().err
    assert not out.exists()
