# ----------------------------------------------------------------------------
# test_measure_compression.py  P1dB, efficiency and settling on known curves
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.compression import at_drive, p1db, pae_pct, remaining_drift, thermal_tau
from measure.errors import CompressionError
from measure.waveform import power_dbm, window_mean

LEVELS = np.arange(-40.0, 5.5, 1.0)


def _amplitude(pin_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def _tanh_amplifier(pin_dbm, gain_db, saturation):
    gain = 10 ** (gain_db / 20)
    return power_dbm(saturation * np.tanh(gain * _amplitude(pin_dbm) / saturation))


def _compression_argument():
    # tanh(x) / x = 10^(-1/20), by Newton from x = 0.6
    target = 10 ** (-1 / 20)
    x = 0.6
    for _ in range(50):
        error = np.tanh(x) / x - target
        slope = (x / np.cosh(x) ** 2 - np.tanh(x)) / x**2
        x -= error / slope
    return x


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db, saturation", [(16.0, 0.9), (10.0, 0.5)])
def test_tanh_amplifier(gain_db, saturation):
    x = _compression_argument()
    pin_expected = power_dbm(x * saturation / 10 ** (gain_db / 20))
    pout_expected = pin_expected + gain_db - 1

    point = p1db(LEVELS, _tanh_amplifier(LEVELS, gain_db, saturation))

    assert point.pout_dbm == pytest.approx(pout_expected, abs=0.05)
    assert point.pin_dbm == pytest.approx(pin_expected, abs=0.05)
    assert point.gain_db == pytest.approx(gain_db, abs=0.01)


def test_sweep_without_compression_fails():
    levels = LEVELS[LEVELS <= -20]
    with pytest.raises(CompressionError, match="gain falls only"):
        p1db(levels, _tanh_amplifier(levels, 16.0, 0.9))


def test_sweep_starting_in_compression_fails():
    levels = LEVELS[LEVELS >= -13]
    with pytest.raises(CompressionError, match="does not start small-signal"):
        p1db(levels, _tanh_amplifier(levels, 16.0, 0.9))


def test_bad_levels_fail():
    pout = _tanh_amplifier(LEVELS, 16.0, 0.9)
    with pytest.raises(CompressionError, match="do not increase"):
        p1db(LEVELS[::-1], pout[::-1])
    with pytest.raises(CompressionError, match="more than 3 needed"):
        p1db(LEVELS[:3], pout[:3])
    with pytest.raises(CompressionError, match="one length"):
        p1db(LEVELS, pout[:-1])


# ----------------------------------------------------------------------------
# Figures at a drive level
# ----------------------------------------------------------------------------

def test_at_drive_interpolates():
    pin = [-20.0, -10.0, 0.0]
    values = [1.0, 3.0, 2.0]

    assert at_drive(pin, values, -15.0) == pytest.approx(2.0)
    assert at_drive(pin, values, -5.0) == pytest.approx(2.5)
    assert at_drive(pin, values, 0.0) == pytest.approx(2.0)

    with pytest.raises(CompressionError, match="outside the sweep"):
        at_drive(pin, values, 0.1)
    with pytest.raises(CompressionError, match="outside the sweep"):
        at_drive(pin, values, -20.5)


def test_pae():
    assert pae_pct(3e-3, 0.3e-3, 40e-3) == pytest.approx(6.75)
    assert pae_pct(0.3e-3, 3e-3, 40e-3) == pytest.approx(-6.75)

    with pytest.raises(CompressionError):
        pae_pct(3e-3, 0.3e-3, 0.0)


# ----------------------------------------------------------------------------
# Thermal settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [-2.0, 2.0])
def test_remaining_drift_of_exponential(step):
    tau, first, spacing = 10e-9, 30e-9, 8e-9

    def settling(t):
        return 5.0 + step * np.exp(-t / tau)

    remainder = remaining_drift(settling(first), settling(first + spacing), spacing, tau)

    assert remainder == pytest.approx(5.0 - settling(first + spacing), rel=1e-9)
    assert np.sign(remainder) == -np.sign(step)


def test_remaining_drift_of_window_means():
    tau, spacing, width = 10e-9, 8e-9, 1.6e-9
    t = np.linspace(0, 60e-9, 60001)
    v = 5.0 - 2.0 * np.exp(-t / tau)
    previous = window_mean(t, v, 30e-9, 30e-9 + width)
    last = window_mean(t, v, 30e-9 + spacing, 30e-9 + spacing + width)

    assert remaining_drift(previous, last, spacing, tau) == pytest.approx(5.0 - last, rel=1e-6)


def test_remaining_drift_checks():
    with pytest.raises(CompressionError):
        remaining_drift(1.0, 1.1, 0.0, 1e-9)
    with pytest.raises(CompressionError):
        remaining_drift(1.0, 1.1, 1e-9, -1e-9)


def test_thermal_tau():
    assert thermal_tau(4) == pytest.approx(5.216e-9, rel=1e-12)
    assert thermal_tau(10) == pytest.approx(5.4605e-9, rel=1e-4)
    assert thermal_tau(1) == pytest.approx(4.8667e-9, rel=1e-4)

    for nx in (0, 11, 2.5):
        with pytest.raises(CompressionError):
            thermal_tau(nx)
