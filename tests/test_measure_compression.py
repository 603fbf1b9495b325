# ----------------------------------------------------------------------------
# test_measure_compression.py  P1dB, efficiency and settling on known curves
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.compression import (at_drive, check_steps, p1db, p1db_referred, pae_pct,
                                 remaining_drift, settled_value, thermal_tau)
from measure.errors import CompressionError
from measure.waveform import power_dbm, window_mean

LEVELS = np.arange(-40.0, 5.5, 1.0)


def _amplitude(pin_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def _tanh_amplifier(pin_dbm, gain_db, saturation):
    gain = 10 ** (gain_db / 20)
    return power_dbm(saturation * np.tanh(gain * _amplitude(pin_dbm) / saturation))


def _rapp_amplifier(pin_dbm, gain_db, saturation, smoothness):
    drive = 10 ** (gain_db / 20) * _amplitude(pin_dbm) / saturation
    return power_dbm(saturation * drive / (1 + drive ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def _rapp_p1db_input(gain_db, saturation, smoothness):
    # (1 + x^2p)^(-1/2p) = 10^(-1/20)
    drive = (10 ** (2 * smoothness / 20) - 1) ** (1 / (2 * smoothness))
    return power_dbm(drive * saturation / 10 ** (gain_db / 20))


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
# Compression point against the AC gain
# ----------------------------------------------------------------------------

def test_crossing_is_taken_between_the_bracketing_levels():
    # target 19 dB lies between -8 dBm (19.6) and -7 dBm (18.8); a crossing
    # taken one level late reads -7.05 dBm, one level early -6.0 dBm
    pin = np.array([-10.0, -9.0, -8.0, -7.0, -6.0])
    gain = np.array([20.0, 19.9, 19.6, 18.8, 15.0])

    point = p1db_referred(pin, pin + gain, 20.0)

    assert point.pin_dbm == pytest.approx(-7.25, abs=1e-9)
    assert point.pout_dbm == pytest.approx(-7.25 + 19.0, abs=1e-9)
    assert point.gain_db == 20.0


def test_crossing_on_a_level():
    pin = np.array([-10.0, -9.0, -8.0, -7.0])
    gain = np.array([20.0, 19.5, 19.0, 17.0])

    assert p1db_referred(pin, pin + gain, 20.0).pin_dbm == pytest.approx(-8.0, abs=1e-9)


@pytest.mark.parametrize("offset", [0.5, 0.25])
def test_rapp_amplifier_between_levels(offset):
    # p = 2, 1 dB steps: linear interpolation reads about 0.04 dB low at
    # mid-step, against 0.14 dB on 2 dB steps
    gain_db, saturation = 15.0, 0.8
    pin_expected = _rapp_p1db_input(gain_db, saturation, 2)
    levels = pin_expected - offset + np.arange(-20.0, 10.0, 1.0)

    point = p1db_referred(levels, _rapp_amplifier(levels, gain_db, saturation, 2), gain_db)

    assert point.pin_dbm == pytest.approx(pin_expected, abs=0.05)
    assert point.pout_dbm == pytest.approx(pin_expected + gain_db - 1, abs=0.05)


def test_rapp_amplifier_on_two_db_steps_reads_low():
    gain_db, saturation = 15.0, 0.8
    pin_expected = _rapp_p1db_input(gain_db, saturation, 2)
    levels = pin_expected - 1.0 + np.arange(-20.0, 10.0, 2.0)

    point = p1db_referred(levels, _rapp_amplifier(levels, gain_db, saturation, 2), gain_db)

    assert point.pin_dbm - pin_expected == pytest.approx(-0.14, abs=0.04)
    with pytest.raises(CompressionError, match="2.00 dB step"):
        check_steps(levels, point.pin_dbm)


@pytest.mark.parametrize("gain_db, saturation", [(16.0, 0.9), (10.0, 0.5)])
def test_tanh_amplifier_against_ac_gain(gain_db, saturation):
    x = _compression_argument()
    pin_expected = power_dbm(x * saturation / 10 ** (gain_db / 20))

    point = p1db_referred(LEVELS, _tanh_amplifier(LEVELS, gain_db, saturation), gain_db)

    assert point.pin_dbm == pytest.approx(pin_expected, abs=0.05)
    assert point.pout_dbm == pytest.approx(pin_expected + gain_db - 1, abs=0.05)


def test_referred_sweep_checks():
    pin = np.array([-10.0, -9.0, -8.0, -7.0])
    gain = np.array([20.0, 19.5, 19.0, 17.0])

    with pytest.raises(CompressionError, match="already 1.50 dB compressed"):
        p1db_referred(pin, pin + gain, 21.5)
    with pytest.raises(CompressionError, match="gain falls only"):
        p1db_referred(pin, pin + gain, 17.5)
    with pytest.raises(CompressionError, match="not finite"):
        p1db_referred(pin, pin + gain, np.nan)
    with pytest.raises(CompressionError, match="at least two"):
        p1db_referred(pin[:1], pin[:1] + gain[:1], 20.0)
    with pytest.raises(CompressionError, match="do not increase"):
        p1db_referred(pin[::-1], (pin + gain)[::-1], 20.0)


def test_steps_around_the_point():
    levels = np.array([-20.0, -16.0, -13.0, -12.0, -11.0, -10.0, -9.0, -8.0])

    check_steps(levels, -11.0)
    check_steps(levels, -10.0)
    with pytest.raises(CompressionError, match="do not cover"):
        check_steps(levels, -9.5)
    with pytest.raises(CompressionError, match="do not cover"):
        check_steps(levels[2:], -12.0)
    with pytest.raises(CompressionError, match="3.00 dB step"):
        check_steps(levels, -13.5)
    with pytest.raises(CompressionError, match="4.00 dB step"):
        check_steps(levels, -16.5)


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


@pytest.mark.parametrize("step", [-0.1, 0.1])
def test_settled_value_of_exponential(step):
    tau, spacing = 2e-9, 0.8e-9
    t = np.linspace(0, 12e-9, 120001)
    v = 0.15 + step * np.exp(-t / tau)
    means = [window_mean(t, v, start, start + spacing) for start in (8e-9, 8.8e-9, 9.6e-9)]

    assert settled_value(*means, spacing, 4e-9) == pytest.approx(0.15, abs=1e-9)


def test_settled_value_keeps_to_the_slowest_pole():
    # a 6 ns settling carried at most as far as a 4 ns one
    spacing = 1e-9
    first, middle, last = (1.0 - np.exp(-k * spacing / 6e-9) for k in (0, 1, 2))
    ratio = np.exp(-spacing / 4e-9)
    expected = last + (last - middle) * ratio / (1 - ratio)

    assert settled_value(first, middle, last, spacing, 4e-9) == pytest.approx(expected, rel=1e-12)
    assert settled_value(first, middle, last, spacing, 4e-9) < 1.0


def test_settled_value_of_flat_or_ringing_windows():
    assert settled_value(0.2, 0.2, 0.2, 1e-9, 4e-9) == 0.2
    assert settled_value(0.2, 0.25, 0.22, 1e-9, 4e-9) == 0.22
    assert settled_value(0.25, 0.2, 0.22, 1e-9, 4e-9) == 0.22
    with pytest.raises(CompressionError):
        settled_value(0.2, np.nan, 0.2, 1e-9, 4e-9)
    with pytest.raises(CompressionError):
        settled_value(0.2, 0.2, 0.2, 1e-9, 0.0)


def test_thermal_tau():
    assert thermal_tau(4) == pytest.approx(5.216e-9, rel=1e-12)
    assert thermal_tau(10) == pytest.approx(5.4605e-9, rel=1e-4)
    assert thermal_tau(1) == pytest.approx(4.8667e-9, rel=1e-4)

    for nx in (0, 11, 2.5):
        with pytest.raises(CompressionError):
            thermal_tau(nx)
