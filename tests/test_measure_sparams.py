# ----------------------------------------------------------------------------
# test_measure_sparams.py  two-port figures on known networks
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasureError, SparamError
from measure.sparams import figures, harmonic_load, network, read_network

CASES = Path(__file__).parent / "cases"
SWEEP = np.array([1e9, 30e9, 58e9, 59e9, 60.5e9, 62e9, 63e9, 120e9])


def _flat(s11, s12, s21, s22, frequency=SWEEP):
    ones = np.ones(len(frequency))
    return network(frequency, s11 * ones, s12 * ones, s21 * ones, s22 * ones)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def test_feedback_two_port():
    # K = (1 - 0.25 - 0.25 + 0.05^2) / (2 * 0.1 * 2), Delta = 0.25 - 0.2
    result = figures(_flat(0.5, 0.1, 2.0, 0.5))

    assert result["k_min"] == pytest.approx(1.25625, abs=1e-3)
    assert result["delta_max"] == pytest.approx(0.05, abs=1e-3)
    assert result["gain_min_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["s11_max_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_two_port_with_phase():
    # Delta = 0.6j * -0.3 - 0.02j * 5 = -0.28j, K = (1 - 0.36 - 0.09 + 0.0784) / 0.2
    result = figures(_flat(0.6j, 0.02j, 5.0, -0.3))

    assert result["k_min"] == pytest.approx(3.142, abs=1e-3)
    assert result["delta_max"] == pytest.approx(0.28, abs=1e-3)


def test_unilateral_amplifier():
    result = figures(_flat(0.3, 0.0, 4.0, 0.5j))

    assert result["k_min"] == np.inf
    assert result["delta_max"] == pytest.approx(0.15, abs=1e-3)


def test_swapped_ports_change_figures():
    forward = figures(_flat(0.6j, 0.02j, 5.0, -0.3))
    reverse = figures(_flat(-0.3, 5.0, 0.02j, 0.6j))
    mixed = figures(_flat(5.0, 0.02j, 0.6j, -0.3))

    assert reverse["gain_min_db"] == pytest.approx(-33.979, abs=1e-3)
    assert reverse["s11_max_db"] == pytest.approx(-10.458, abs=1e-3)
    assert forward["gain_min_db"] == pytest.approx(13.979, abs=1e-3)
    assert forward["s11_max_db"] == pytest.approx(-4.437, abs=1e-3)
    assert abs(mixed["k_min"] - forward["k_min"]) > 1.0


# ----------------------------------------------------------------------------
# Band and range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_band_either_order(order):
    # 58 and 63 GHz hold the lowest gain and highest S11 but lie outside the band
    gain = np.array([9.0, 8.0, 1.0, 7.0, 5.0, 3.0, 1.0, 9.0])
    s11 = np.array([0.1, 0.1, 0.9, 0.2, 0.3, 0.4, 0.9, 0.1])
    in_band = slice(3, 6)
    gain[in_band] = gain[in_band][::order]
    s11[in_band] = s11[in_band][::order]
    result = figures(network(SWEEP, s11, 0.01 * np.ones(8), gain, 0.2 * np.ones(8)))

    assert result["gain_min_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(0.4), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_stability_worst_either_order(order):
    s12 = np.array([0.01, 0.02, 0.05, 0.01, 0.01, 0.01, 0.01, 0.03])[::order]
    result = figures(network(SWEEP, 0.2 * np.ones(8), s12, 3.0 * np.ones(8), 0.2 * np.ones(8)))

    # K = (1 - 0.04 - 0.04 + (0.04 - 3 s12)^2) / (6 s12) at s12 = 0.05
    assert result["k_min"] == pytest.approx(3.1070, abs=1e-3)
    assert result["delta_max"] == pytest.approx(0.11, abs=1e-3)


def test_band_without_point_fails():
    sparse = np.array([1e9, 58e9, 63e9, 120e9])
    with pytest.raises(SparamError, match="no frequency point"):
        figures(_flat(0.5, 0.1, 2.0, 0.5, frequency=sparse))


def test_sweep_short_of_range_fails():
    short = np.array([1e9, 59e9, 60e9, 62e9, 110e9])
    with pytest.raises(SparamError, match="not covered"):
        figures(_flat(0.5, 0.1, 2.0, 0.5, frequency=short))


# ----------------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------------

def test_reads_ngspice_sp():
    result = figures(read_network(CASES / "wrdata_sp.txt"), stability=(1e9, 120e9))

    assert result["gain_min_db"] == pytest.approx(7.2188, abs=1e-3)
    assert result["s11_max_db"] == pytest.approx(-9.3426, abs=1e-3)
    assert result["k_min"] == pytest.approx(1.7977, abs=1e-3)
    assert result["delta_max"] == pytest.approx(0.2043, abs=1e-3)


def test_transient_file_is_not_a_network():
    with pytest.raises(MeasureError):
        read_network(CASES / "wrdata_tran.txt")


def test_garbled_sp_fails():
    with pytest.raises(MeasureError):
        read_network(CASES / "wrdata_text_cell.txt")


# ----------------------------------------------------------------------------
# Collector impedance at the second harmonic
# ----------------------------------------------------------------------------

def test_tank_load_at_carrier_and_harmonic():
    # parallel 20 ohm tank: |Z| = 20 / |1 + j 20 (2 w0 C - 1 / (2 w0 L))| at 121 GHz
    load = harmonic_load(CASES / "sparams_collector.txt", "zoc", 60.5e9)

    assert load.carrier_ohm == pytest.approx(20.0, abs=1e-3)
    assert load.second_ohm == pytest.approx(10.7048, abs=1e-3)
    assert load.ratio == pytest.approx(0.53524, abs=1e-4)


def test_ratio_takes_the_harmonic_over_the_carrier(tmp_path):
    path = tmp_path / "rising.txt"
    path.write_text(" frequency zoc zoc\n"
                    " 6.05e10 4.0 3.0\n"
                    " 9.075e10 1.0 0.0\n"
                    " 1.21e11 0.0 10.0\n")
    load = harmonic_load(path, "zoc", 60.5e9)

    assert load.carrier_ohm == pytest.approx(5.0)
    assert load.second_ohm == pytest.approx(10.0)
    assert load.ratio == pytest.approx(2.0)


@pytest.mark.parametrize("text, message", [
    (" frequency zoc zoc\n 6.05e10 4.0 3.0\n 9.075e10 1.0 0.0\n", "no single point at 1.21e"),
    (" frequency zoc\n 6.05e10 4.0\n 1.21e11 1.0\n", "real vector"),
    (" time zoc zoc\n 6.05e10 4.0 3.0\n 1.21e11 1.0 0.0\n", "not frequency"),
    (" frequency zoc zoc\n 6.05e10 0.0 0.0\n 1.21e11 1.0 0.0\n", "zero"),
])
def test_bad_collector_file_fails(tmp_path, text, message):
    path = tmp_path / "collector.txt"
    path.write_text(text)
    with pytest.raises(SparamError, match=message):
        harmonic_load(path, "zoc", 60.5e9)


def test_collector_file_without_probe_fails():
    with pytest.raises(MeasureError):
        harmonic_load(CASES / "wrdata_sp.txt", "zoc", 60.5e9)
