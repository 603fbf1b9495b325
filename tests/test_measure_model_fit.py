# ----------------------------------------------------------------------------
# test_measure_model_fit.py  model fits on laws with known parameters
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure.model_fit import (DIGITS, ModelFitError, detector_edge_dbm, detector_reading,
                               fit_compression, fit_detector, fit_load_shift, fit_network,
                               fit_resonances, fit_supply, join_ports, load_shift_db,
                               load_shift_law, network_impedance, network_lines, rapp,
                               read_params, read_sweep, resonance_db, split_chain,
                               supply_current, write_params)

CASES = Path(__file__).parent / "cases"
HARMONICS = np.array([60.5e9, 121e9, 181.5e9])


# ----------------------------------------------------------------------------
# Block netlists
# ----------------------------------------------------------------------------

CHAIN = """* chain
.subckt chain rfin rfout vcc gnd
xa   rfin x vcc gnd stage_a
cw   x gnd 4f
xb   x rfout vcc gnd stage_b
.ends chain
"""


def test_split_moves_only_the_named_instance():
    text = split_chain(CHAIN, "chain", "xb", "x", "y")
    lines = text.splitlines()
    assert lines[0] == ".subckt chain_split rfin x y rfout vcc gnd"
    assert "xb  y  rfout  vcc  gnd  stage_b" in lines
    assert "xa   rfin x vcc gnd stage_a" in lines
    assert "cw   x gnd 4f" in lines


@pytest.mark.parametrize("instance, node, new_node", [
    ("xc", "x", "y"),           # no such instance
    ("xb", "rfin", "y"),        # a port, not an inner node
    ("xb", "vcc", "y"),         # xb does not reach the cut alone
    ("xb", "x", "rfout"),       # new node already used
])
def test_split_refuses_a_wrong_cut(instance, node, new_node):
    with pytest.raises(ModelFitError):
        split_chain(CHAIN, "chain", instance, node, new_node)


def test_split_refuses_a_lone_connection():
    lone = CHAIN.replace("xa   rfin x", "xa   rfin w").replace("cw   x", "cw   w")
    with pytest.raises(ModelFitError, match="no cut"):
        split_chain(lone, "chain", "xb", "x", "y")


def test_split_refuses_a_missing_or_repeated_subcircuit():
    with pytest.raises(ModelFitError):
        split_chain(CHAIN, "amplifier", "xb", "x", "y")
    with pytest.raises(ModelFitError):
        split_chain(CHAIN + CHAIN, "chain", "xb", "x", "y")
    with pytest.raises(ModelFitError, match=".ends"):
        split_chain(CHAIN.replace(".ends chain", ""), "chain", "xb", "x", "y")


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def _four_port(driver, output):
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, :2, :2] = driver
    s[0, 2:, 2:] = output
    return s


def test_join_ports_of_matched_stages():
    # wave gains 2 and 3: the interstage sits at EMF/2 * 2, RFOUT at 3 times that
    result = join_ports(_four_port([[0, 0], [2, 0]], [[0, 0], [3, 0]]))
    assert result.chain[0] == pytest.approx(6.0)
    assert result.driver[0] == pytest.approx(1.0)
    assert result.output[0] == pytest.approx(3.0)
    assert result.driver_load[0] == pytest.approx(50.0)


def test_join_ports_with_a_mismatched_load():
    # the output stage's input reflects 0.5: 150 ohm, the interstage wave sums
    # to (1 + 0.5) b2, and RFOUT sees 3 b2 of it
    result = join_ports(_four_port([[0, 0], [2, 0.2]], [[0.5, 0], [3, 0]]))
    b2 = 2 / (1 - 0.2 * 0.5)
    assert result.chain[0] == pytest.approx(3 * b2)
    assert result.driver[0] == pytest.approx(b2 * 1.5 / 2)
    assert result.output[0] == pytest.approx(3 / 1.5)
    assert result.driver_load[0] == pytest.approx(150.0)
    assert result.output_source[0] == pytest.approx(50 * 1.2 / 0.8)


def test_join_ports_refuses_garbled_input():
    with pytest.raises(ModelFitError):
        join_ports(np.zeros((3, 2, 2)))
    bad = _four_port([[0, 0], [2, 0]], [[0, 0], [3, 0]])
    bad[0, 1, 0] = np.nan
    with pytest.raises(ModelFitError):
        join_ports(bad)


@pytest.mark.parametrize("count, gain, centres, qualities", [
    (1, 2.75, (45.7e9,), (0.82,)),
    (2, 1.86, (56.2e9, 75.8e9), (2.67, 1.28)),
])
def test_resonances_recovered(count, gain, centres, qualities):
    freq = np.linspace(50e9, 70e9, 41)
    fit = fit_resonances(freq, resonance_db(freq, gain, centres, qualities), count)
    assert fit.worst_db < 1e-3
    assert fit.gain == pytest.approx(gain, rel=1e-3)
    assert fit.centres == pytest.approx(centres, rel=1e-3)
    assert fit.qualities == pytest.approx(qualities, rel=1e-2)


def test_resonances_refuse_garbled_input():
    freq = np.linspace(50e9, 70e9, 41)
    gain = resonance_db(freq, 2.0, (60e9,), (1.0,))
    with pytest.raises(ModelFitError):
        fit_resonances(freq[::-1], gain, 1)
    with pytest.raises(ModelFitError):
        fit_resonances(freq, gain[:-1], 1)
    with pytest.raises(ModelFitError):
        fit_resonances(freq[:4], gain[:4], 2)


# ----------------------------------------------------------------------------
# Neighbour networks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("topology, values", [
    ("rl_rc", (0.67, 43.3e-12, 15.7, 116e-15)),
    ("rc_shunt", (7.0, 124.0, 109e-15)),
])
def test_network_matches_its_own_impedance(topology, values):
    target = network_impedance(topology, values, HARMONICS)
    network = fit_network(HARMONICS, target)
    assert network.carrier_ohm < 0.05
    assert network.worst_ohm < 0.2
    assert network_impedance(network.topology, network.values, HARMONICS) == \
        pytest.approx(target, abs=0.2)


def test_network_lines_name_the_elements():
    text = network_lines("driver_load", fit_network(
        HARMONICS, network_impedance("rc_shunt", (7.0, 124.0, 109e-15), HARMONICS)))
    assert text.startswith(".subckt driver_load a b\n")
    assert text.endswith(".ends\n")


def test_network_refuses_an_active_neighbour():
    with pytest.raises(ModelFitError):
        fit_network(HARMONICS, np.array([-5 + 20j, 10 + 0j, 10 + 0j]))
    with pytest.raises(ModelFitError):
        fit_network(HARMONICS[:2], np.array([5 + 20j, 10 + 0j]))


# ----------------------------------------------------------------------------
# AM-AM
# ----------------------------------------------------------------------------

def _levels(top=0.6):
    return np.geomspace(0.02, top, 24)


@pytest.mark.parametrize("a, vsat, p", [(0.35, 1.4, 0.62), (-0.09, 0.87, 2.3)])
def test_compression_recovered(a, vsat, p):
    vin = _levels()
    vout = rapp(vin, 2.5, a, vsat, p)
    fit = fit_compression(vin, vout, 2.5, least_db=0.3)
    assert fit.worst_db < 1e-3
    assert (fit.a, fit.vsat, fit.p) == pytest.approx((a, vsat, p), rel=2e-2, abs=2e-3)


def test_compression_refuses_a_shallow_sweep():
    vin = _levels(top=0.05)
    with pytest.raises(ModelFitError, match="compression"):
        fit_compression(vin, rapp(vin, 2.5, 0.0, 1.0, 2.0), 2.5)


def test_compression_refuses_garbled_input():
    vin = _levels()
    vout = rapp(vin, 2.5, 0.0, 0.9, 2.0)
    with pytest.raises(ModelFitError):
        fit_compression(vin[::-1], vout[::-1], 2.5)
    with pytest.raises(ModelFitError):
        fit_compression(vin, -vout, 2.5)
    with pytest.raises(ModelFitError):
        fit_compression(vin, vout, np.nan)


def test_compression_worst_is_the_largest_miss_in_either_order():
    vin = _levels()
    for index in (5, -5):
        vout = rapp(vin, 2.5, 0.0, 0.9, 2.0)
        vout[index] *= 10 ** (0.2 / 20)
        fit = fit_compression(vin, vout, 2.5)
        assert 0.05 < fit.worst_db < 0.25


# ----------------------------------------------------------------------------
# Output stage input under drive
# ----------------------------------------------------------------------------

def test_load_shift_of_a_thevenin_source():
    # 50 ohm source into 50 ohm, then 100 ohm: 2/3 of the EMF against 1/2
    assert load_shift_db(np.array([50.0, 100.0]), 50.0, 50.0) == \
        pytest.approx([0.0, 20 * np.log10(4 / 3)])
    # a stiff source gives the same voltage into any load
    assert load_shift_db(np.array([10 - 20j]), 1e-9, 11.5 - 23.2j) == pytest.approx([0.0], abs=1e-6)
    # a lower load falls, it does not rise
    assert load_shift_db(np.array([25.0]), 50.0, 50.0)[0] < 0


def test_load_shift_refuses_garbled_input():
    with pytest.raises(ModelFitError):
        load_shift_db(np.array([np.nan]), 50.0, 50.0)
    with pytest.raises(ModelFitError):
        load_shift_db(np.array([-50.0]), 50.0, 50.0)


def test_load_shift_recovered():
    vin = _levels()
    fit = fit_load_shift(vin, load_shift_law(vin, 0.4, 0.33, 4.0))
    assert fit.worst_db < 1e-4
    assert (fit.lmax, fit.vl, fit.n) == pytest.approx((0.4, 0.33, 4.0), rel=1e-2)


def test_load_shift_worst_in_either_order():
    vin = _levels()
    for index in (3, -3):
        shift = load_shift_law(vin, 0.4, 0.33, 4.0)
        shift[index] += 0.1
        assert 0.03 < fit_load_shift(vin, shift).worst_db < 0.11


def test_load_shift_refuses_falling_levels():
    vin = _levels()
    with pytest.raises(ModelFitError):
        fit_load_shift(vin[::-1], load_shift_law(vin, 0.4, 0.33, 4.0))


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def test_supply_recovered():
    vin = _levels(top=1.0)
    current = supply_current(vin, 19.4e-3, 14.6e-3, 0.37, 3.0)
    fit = fit_supply(vin, current)
    assert fit.worst_pct < 0.01
    assert (fit.iq, fit.di, fit.vk, fit.m) == pytest.approx((19.4e-3, 14.6e-3, 0.37, 3.0), rel=1e-2)


def test_supply_refuses_garbled_input():
    vin = _levels()
    with pytest.raises(ModelFitError):
        fit_supply(vin, -supply_current(vin, 8e-3, 20e-3, 0.6, 2.0))
    with pytest.raises(ModelFitError):
        fit_supply(vin[:3], supply_current(vin[:3], 8e-3, 20e-3, 0.6, 2.0))


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

POUT = np.arange(-12.0, 10.0, 3.0)


def _vout(pout_dbm):
    return np.sqrt(0.1 * 10 ** (pout_dbm / 10))


def test_detector_recovered():
    reading = detector_reading(_vout(POUT), 0.034, 0.711, 0.0288)
    fit = fit_detector(POUT, reading)
    assert fit.worst_db < 1e-3
    assert (fit.r0, fit.c, fit.nvt) == pytest.approx((0.034, 0.711, 0.0288), rel=1e-3)


def test_detector_law_limits():
    # square law under the knee, linear in the amplitude far above it
    small = detector_reading(np.array([1e-3, 2e-3]), 0.0, 1.0, 0.026)
    assert small[1] / small[0] == pytest.approx(4.0, rel=1e-3)
    large = detector_reading(np.array([2.0, 4.0]), 0.0, 1.0, 0.026)
    assert large[1] - large[0] == pytest.approx(2.0 - 0.013 * np.log(2), rel=1e-3)


def test_detector_worst_in_either_order():
    for index in (1, -2):
        reading = detector_reading(_vout(POUT), 0.034, 0.711, 0.0288)
        reading[index] *= 1.05
        assert fit_detector(POUT, reading).worst_db > 0.1


def test_detector_edge_inverts_the_law():
    law = (0.0339, 0.711, 0.0288)
    for pout_dbm in (-5.2, 1.9):
        tap = float(detector_reading(_vout(pout_dbm), *law))
        assert detector_edge_dbm(tap, *law) == pytest.approx(pout_dbm, abs=1e-6)


def test_detector_edge_refuses_a_tap_out_of_reach():
    with pytest.raises(ModelFitError, match="does not cross"):
        detector_edge_dbm(0.02, 0.0339, 0.711, 0.0288)
    with pytest.raises(ModelFitError):
        detector_edge_dbm(np.nan, 0.0339, 0.711, 0.0288)


def test_detector_refuses_a_falling_reading():
    reading = detector_reading(_vout(POUT), 0.034, 0.711, 0.0288)
    with pytest.raises(ModelFitError):
        fit_detector(POUT, reading[::-1])
    with pytest.raises(ModelFitError):
        fit_detector(POUT[:3], reading[:3])


# ----------------------------------------------------------------------------
# Parameter file and model sweeps
# ----------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    path = tmp_path / "caepa60_params.svh"
    write_params(path, {"g_drv": 1.838, "f1_drv": 56.19e9}, "// test")
    assert read_params(path) == {"g_drv": 1.838, "f1_drv": 56.19e9}


def test_params_are_written_to_fixed_digits(tmp_path):
    path = tmp_path / "caepa60_params.svh"
    write_params(path, {"vsat_out": 0.871774321, "f1_out": 45721907874.5}, "// test")
    assert DIGITS == 4
    assert read_params(path) == {"vsat_out": 0.8718, "f1_out": 4.572e10}


# ----------------------------------------------------------------------------
# Printed parameters against the last bits of the data
# ----------------------------------------------------------------------------
# Simulations differ in their last bits between CPUs. Each fit below gets
# laws with a ripple, as a simulation gives, and the same data again with
# every value moved by 1e-9 of itself; the written files must be equal.

RIPPLE = np.sin(np.arange(24) * 2.3)


def _nudged(values, seed):
    values = np.asarray(values)
    signs = np.random.default_rng(seed).choice([-1.0, 1.0], values.shape)
    return values * (1 + 1e-9 * signs)


def _fits(freq, gain_db, harmonics, vin, vout, current, shift, pout, reading):
    driver = fit_resonances(freq, gain_db, 2)
    network = fit_network(HARMONICS, harmonics)
    law = fit_compression(vin, vout, 2.5, least_db=0.3)
    supply = fit_supply(vin, current)
    load = fit_load_shift(vin, shift)
    detector = fit_detector(pout, reading)
    values = [driver.gain, *driver.centres, *driver.qualities, *network.values,
              law.a, law.vsat, law.p, supply.iq, supply.di, supply.vk, supply.m,
              load.lmax, load.vl, load.n, detector.r0, detector.c, detector.nvt]
    return {f"p{k}": value for k, value in enumerate(values)}


def test_written_parameters_ignore_the_last_bits(tmp_path):
    freq = np.linspace(50e9, 70e9, 41)
    gain_db = resonance_db(freq, 1.86, (56.2e9, 75.8e9), (2.67, 1.28)) \
        + 0.02 * np.sin(np.arange(freq.size) * 2.3)
    harmonics = network_impedance("rl_rc", (0.67, 43.3e-12, 15.7, 116e-15), HARMONICS) \
        * np.array([1.0, 1.05, 0.9])
    vin = _levels()
    vout = rapp(vin, 2.5, 0.3, 1.4, 0.62) * 10 ** (0.01 * RIPPLE[:vin.size] / 20)
    current = supply_current(vin, 8e-3, 24e-3, 0.58, 2.2) * (1 + 0.002 * RIPPLE[:vin.size])
    shift = load_shift_law(vin, 0.42, 0.29, 4.2) + 0.01 * RIPPLE[:vin.size]
    reading = detector_reading(_vout(POUT), 0.034, 0.711, 0.0288) * (1 + 0.003 * RIPPLE[:POUT.size])
    data = (freq, gain_db, harmonics, vin, vout, current, shift, POUT, reading)

    clean = _fits(*data)
    write_params(tmp_path / "clean.svh", clean, "// test")
    for seed in range(3):
        nudged = [data[0]] + [_nudged(values, seed * 10 + k) for k, values in enumerate(data[1:])]
        moved = _fits(*nudged)
        write_params(tmp_path / "nudged.svh", moved, "// test")
        assert (tmp_path / "nudged.svh").read_text() == (tmp_path / "clean.svh").read_text()

        # each value moves by under a hundredth of its last printed digit
        for name, value in clean.items():
            digit = 10.0 ** (np.floor(np.log10(abs(value))) - DIGITS + 1)
            assert abs(moved[name] - value) < 0.01 * digit, name


@pytest.mark.parametrize("case", ["model_params_garbled.svh", "model_params_twice.svh",
                                  "model_params_empty.svh", "model_params_missing.svh"])
def test_params_refuse_a_bad_file(case):
    with pytest.raises(ModelFitError):
        read_params(CASES / case)


def test_params_refuse_a_bad_name(tmp_path):
    with pytest.raises(ModelFitError):
        write_params(tmp_path / "p.svh", {"G drv": 1.0}, "// test")
    with pytest.raises(ModelFitError):
        write_params(tmp_path / "p.svh", {"g_drv": np.nan}, "// test")


COLUMNS = ("pin_dbm", "pout_dbm", "gain_db", "pae_pct")


def test_sweep_read():
    data = read_sweep(CASES / "model_sweep.csv", COLUMNS)
    assert data["pin_dbm"] == pytest.approx([-30.0, -29.75, -29.5])
    assert data["pae_pct"][2] == pytest.approx(0.181)


@pytest.mark.parametrize("case", ["model_sweep_header.csv", "model_sweep_cut.csv",
                                  "model_sweep_text.csv", "model_sweep_nan.csv"])
def test_sweep_refuses_a_garbled_file(case):
    with pytest.raises(ModelFitError):
        read_sweep(CASES / case, COLUMNS)
