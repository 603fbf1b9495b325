# ----------------------------------------------------------------------------
# test_doc_results.py  margins, sources and area estimate of the datasheet
# ----------------------------------------------------------------------------
import os

import pytest

from doc.results import (bench_minutes, coil_spirals, datasheet_command, escape,
                         loop_inductance_ph, run_minutes,
                         loop_radius_um, macro_outline, margin, marks, pending_reasons,
                         read_values, source)

AMPLIFIER = """\
xlin  db dbr coil l=0 wire=45                        $ wire alone
xldm  dd gnd coil l=100p wire=20                     $ 120 pH damper coil
xlt   ot gnd coil l=68.6p wire=10                    $ 79 pH harmonic trap
xbias iref vb_drv vs_drv vb_out vs_out vdd gnd bias
"""


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_margin_lower_limit_takes_least(order):
    row = {"name": "gain", "min": 10}

    assert margin([17.1, 12.2, 21.7][::order], row) == pytest.approx(2.2)
    assert margin([9.5, 12.2][::order], row) == pytest.approx(-0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_upper_limit_takes_greatest(order):
    row = {"name": "input_match", "max": -8}

    assert margin([-17.6, -13.1][::order], row) == pytest.approx(5.1)
    assert margin([-17.6, -7.0][::order], row) == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_two_sided_takes_nearer_edge(order):
    row = {"name": "bias_startup", "min": 0.5, "max": 2}

    assert margin([1.08, 0.6][::order], row) == pytest.approx(0.1)
    assert margin([1.08, 1.7][::order], row) == pytest.approx(0.3)
    assert margin([0.4, 1.7][::order], row) == pytest.approx(-0.1)


def test_margin_without_values_or_limit_fails():
    with pytest.raises(ValueError):
        margin([], {"name": "gain", "min": 10})
    with pytest.raises(ValueError):
        margin([1.0], {"name": "gain"})


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def test_values_and_sources(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "gain,tt,17.1,dB,schematic\n"
                                     "gain,slow_hot,12.2,dB,schematic\n"
                                     "window_edges,tt sample 1,0.7,dB,schematic\n")
    for bench, text in (("sparams", "* driver, extracted by Magic\n.subckt driver a b\n"),
                        ("detector", "* detector\n.subckt detector a b\n")):
        (spec / bench / "tt").mkdir(parents=True)
        (spec / bench / "tt" / "cells.spice").write_text(text)

    values, netlists = read_values(tmp_path)
    assert values["gain"]["slow_hot"] == [12.2]
    assert values["window_edges"]["tt"] == [0.7]
    assert source(tmp_path, {"figure": "sparams.gain_min_db"}, netlists["gain"]) == "extracted"
    assert source(tmp_path, {"figure": "detector.edge_error_db"}, {"schematic"}) == "schematic"
    assert source(tmp_path, {"figure": "block_driver.gain_db"}, {"layout"}) == "extracted"
    assert source(tmp_path, {"figure": "logic.failures"}, {"configured"}) == "RTL (Icarus)"
    assert source(tmp_path, {"figure": "flow.setup_slack_ns"}, {"configured"}) \
        == "routed logic (stock flow)"
    assert source(tmp_path, {"figure": "flow.violations"}, set()) == "-"


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        read_values(tmp_path)


def test_pending_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("model             the model is not written\n\n"
                    "caepa60:spec:flow_hold   no flow bench yet\n")

    assert pending_reasons(path) == {"model": "the model is not written",
                                     "caepa60:spec:flow_hold": "no flow bench yet"}


def test_escape_for_table_cells():
    assert escape("least |S21| from 59 to 62 GHz") == r"least \|S21\| from 59 to 62 GHz"
    assert escape("a*b `c` d_ e_f") == r"a\*b \`c\` d\_ e_f"


# ----------------------------------------------------------------------------
# Marks from signoff's report
# ----------------------------------------------------------------------------
# The notes are in the form that signoff 1.6c writes for stretch rows.

ROWS = [{"name": "gain", "min": 10}, {"name": "pae", "min": 6},
        {"name": "p1db_stretch", "min": 6, "stretch": True},
        {"name": "gain_temperature_spread", "max": 4, "stretch": True}]


def report(items, notes, not_run=()):
    return {"name": "caepa60", "verdict": "PASS", "not_run": list(not_run),
            "checks": {"spec": {"status": "pass", "items": items, "notes": notes}}}


ITEMS = [{"name": "gain", "status": "pass", "text": "12.2 dB (at least 10) at slow_hot"},
         {"name": "pae", "status": "fail", "text": "5.9 % (at least 6) at slow_hot"}]
NOTES = ["stretch row p1db_stretch, met on the layout: 6.3 dBm (at least 6) at tt",
         "stretch row gain_temperature_spread, missed on the schematic: 4.10232 dB "
         "(at most 4) at tt",
         "detector, threshold, comparator: simulated from the SPICE netlist"]


def test_marks_of_binding_and_stretch_rows():
    assert marks(report(ITEMS, NOTES), ROWS) == {
        "gain": "met", "pae": "not met", "p1db_stretch": "met (stretch)",
        "gain_temperature_spread": "not met (stretch)"}


def test_stretch_row_not_measured():
    notes = [NOTES[0], "stretch row gain_temperature_spread, not measured: 1 of 1 runs gave no "
                       "value: at tt, no line 'gain_spread_db = number' was printed"]

    assert marks(report(ITEMS, notes), ROWS)["gain_temperature_spread"] \
        == "not measured (stretch)"


def test_marks_when_spec_not_run():
    found = marks({"name": "caepa60", "not_run": ["spec"], "checks": {}}, ROWS)
    assert set(found.values()) == {"not run"}


@pytest.mark.parametrize("items, notes", [
    (ITEMS, NOTES[:1]),
    (ITEMS[:1], NOTES),
    (ITEMS, NOTES + ["stretch row gain, judged: 1 dB"]),
])
def test_missing_or_unread_mark_fails(items, notes):
    with pytest.raises(SystemExit):
        marks(report(items, notes), ROWS)


def test_report_without_spec_check_fails():
    with pytest.raises(SystemExit):
        marks({"name": "caepa60", "not_run": [], "checks": {}}, ROWS)


# ----------------------------------------------------------------------------
# Command line of the datasheet parts
# ----------------------------------------------------------------------------

def test_datasheet_command_relative_to_project(tmp_path):
    for folder in ("signoff", "layout"):
        (tmp_path / "clone" / "build" / folder).mkdir(parents=True)
    build = tmp_path / "clone" / "build"

    command = datasheet_command(build / "signoff", "the run's words", build / "layout")
    assert command == ("python3 doc/results.py build/signoff --datasheet "
                       "--run 'the run'\"'\"'s words' --layout build/layout")
    assert str(tmp_path) not in command


def test_datasheet_command_layout_outside_project_fails(tmp_path):
    (tmp_path / "clone" / "build" / "signoff").mkdir(parents=True)
    (tmp_path / "elsewhere").mkdir()

    with pytest.raises(SystemExit):
        datasheet_command(tmp_path / "clone" / "build" / "signoff", "run", tmp_path / "elsewhere")


# ----------------------------------------------------------------------------
# Coils and outline
# ----------------------------------------------------------------------------

def test_coil_spirals_skip_wire_alone():
    assert coil_spirals(AMPLIFIER) == {"xldm": 100.0, "xlt": 68.6}


def test_loop_inductance_known_value():
    # mu0 * 25 um * (ln(8 * 25 / 1.25) - 2)
    assert loop_inductance_ph(25.0, 5.0) == pytest.approx(96.61, abs=0.05)
    assert loop_inductance_ph(50.0, 5.0) == pytest.approx(236.8, abs=0.2)


def test_loop_radius_inverts_inductance():
    for inductance in (30.0, 100.0):
        assert loop_inductance_ph(loop_radius_um(inductance)) == pytest.approx(inductance)
    assert loop_radius_um(96.61, 5.0) == pytest.approx(25.0, abs=0.02)


@pytest.mark.parametrize("inductance", [0.0, -5.0])
def test_loop_radius_of_no_inductance_fails(inductance):
    with pytest.raises(ValueError):
        loop_radius_um(inductance)


def test_macro_outline_band_and_width():
    radius = loop_radius_um(100.0)
    side = 2 * radius + 5.0 + 40.0

    width, height = macro_outline((600.0, 120.0), {"a": 100.0, "b": 100.0})
    assert width == pytest.approx(600.0)
    assert height == pytest.approx(120.0 + side)

    width, height = macro_outline((50.0, 120.0), {"a": 100.0, "b": 100.0})
    assert width == pytest.approx(2 * side)
    assert macro_outline((600.0, 120.0), {}) == (600.0, 120.0)


# ----------------------------------------------------------------------------
# Time of each bench
# ----------------------------------------------------------------------------

def run_folder(parent, name, start, times):
    folder = parent / name
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    for index, stamp in enumerate(times):
        path = folder / f"file{index}.txt"
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))
    return folder


def test_run_minutes_from_command_to_last_file(tmp_path):
    folder = run_folder(tmp_path, "tt", 1000.0, [1060.0, 1300.0, 1120.0])

    assert run_minutes(folder) == pytest.approx(5.0)


def test_run_minutes_without_command_file_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("x\n")

    with pytest.raises(SystemExit, match="no command file"):
        run_minutes(tmp_path / "tt")


def test_bench_minutes_sum_runs(tmp_path):
    macro = tmp_path / "caepa60" / "spec" / "macro"
    run_folder(macro, "tt", 0.0, [600.0])
    run_folder(macro, "tt_sample_1", 0.0, [300.0])
    run_folder(tmp_path / "caepa60" / "spec" / "sparams", "tt", 0.0, [30.0])

    found = bench_minutes(tmp_path / "caepa60")

    assert found == {"macro": (2, pytest.approx(15.0)), "sparams": (1, pytest.approx(0.5))}


def test_bench_minutes_of_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        bench_minutes(tmp_path / "caepa60")
