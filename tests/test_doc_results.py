# ----------------------------------------------------------------------------
# test_doc_results.py  margins, sources and area estimate of the datasheet
# ----------------------------------------------------------------------------
import pytest

from doc.results import (coil_spirals, escape, loop_inductance_ph, loop_radius_um, macro_outline,
                         margin, pending_reasons, read_values, source)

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
