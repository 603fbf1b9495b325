# ----------------------------------------------------------------------------
# compression.py  P1dB, efficiency and thermal settling
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

from measure.errors import CompressionError

COMPRESSION_DB   = 1.0
LINEAR_SPREAD_DB = 0.3      # gain spread allowed over the small-signal levels
DRIVE_TOLERANCE  = 1e-9     # dB, at either end of the sweep

# npn13G2 self-heating, from the SG13G2 HBT VBIC model card (nominal)
RTH_4X = 3.26e3             # K/W at Nx = 4
CTH_4X = 1.6e-12            # J/K at Nx = 4


class CompressionPoint(NamedTuple):
    pout_dbm: float
    pin_dbm:  float
    gain_db:  float         # small-signal gain


def _sweep(pin_dbm, values, what):
    pin = np.asarray(pin_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if pin.ndim != 1 or pin.shape != values.shape:
        raise CompressionError(f"drive levels and {what} must be 1-D arrays of one length")
    if not (np.isfinite(pin).all() and np.isfinite(values).all()):
        raise CompressionError(f"drive levels or {what} are not finite")
    if (np.diff(pin) <= 0).any():
        raise CompressionError("drive levels do not increase")
    return pin, values


# ----------------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------------

def _crossing(pin, gain, target):
    # first level at or past the target, interpolated from the level before
    below = np.flatnonzero(gain[1:] <= target)
    if below.size == 0:
        raise CompressionError(
            f"gain falls only {gain[0] - gain.min():.2f} dB over the sweep, "
            f"{gain[0] - target:.2f} dB needed")
    upper = int(below[0]) + 1
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    return float(pin[lower] + fraction * (pin[upper] - pin[lower]))


def p1db(pin_dbm, pout_dbm, linear_points=3, linear_spread_db=LINEAR_SPREAD_DB):
    """Output and input power where the gain is 1 dB under its small-signal value.

    The small-signal gain is the mean over the lowest linear_points levels,
    and the crossing is interpolated linearly in gain against input power.
    """
    pin, pout = _sweep(pin_dbm, pout_dbm, "output power")
    if linear_points < 1 or pin.size < linear_points + 1:
        raise CompressionError(
            f"{pin.size} drive levels, more than {max(linear_points, 1)} needed")

    # small-signal gain
    gain = pout - pin
    linear = gain[:linear_points]
    if np.ptp(linear) > linear_spread_db:
        raise CompressionError(
            f"gain moves {np.ptp(linear):.2f} dB over the lowest {linear_points} levels, "
            "so the sweep does not start small-signal")
    small_signal = float(linear.mean())
    target = small_signal - COMPRESSION_DB

    pin_at = _crossing(pin, gain, target)
    return CompressionPoint(pout_dbm=pin_at + target, pin_dbm=pin_at, gain_db=small_signal)


def p1db_referred(pin_dbm, pout_dbm, gain_db):
    """Compression point against a small-signal gain from an AC analysis.

    The first level must still lie above the 1 dB line, so that the
    crossing is bracketed by two levels of the sweep.
    """
    pin, pout = _sweep(pin_dbm, pout_dbm, "output power")
    if pin.size < 2:
        raise CompressionError("at least two drive levels are needed")
    if not np.isfinite(gain_db):
        raise CompressionError("small-signal gain is not finite")
    gain = pout - pin
    target = gain_db - COMPRESSION_DB
    if gain[0] <= target:
        raise CompressionError(
            f"the lowest level ({pin[0]:.2f} dBm) is already {gain_db - gain[0]:.2f} dB "
            "compressed, so the crossing is not bracketed")
    pin_at = _crossing(pin, gain, target)
    return CompressionPoint(pout_dbm=pin_at + target, pin_dbm=pin_at, gain_db=float(gain_db))


def check_steps(pin_dbm, pin_at, span_db=2.0, step_db=1.0):
    """Levels must cover pin_at +- span_db with no gap wider than step_db."""
    pin, _ = _sweep(pin_dbm, pin_dbm, "levels")
    if not np.isfinite(pin_at):
        raise CompressionError("drive is not finite")
    low, high = pin_at - span_db, pin_at + span_db
    if pin[0] > low + DRIVE_TOLERANCE or pin[-1] < high - DRIVE_TOLERANCE:
        raise CompressionError(
            f"levels {pin[0]:.2f} to {pin[-1]:.2f} dBm do not cover "
            f"{low:.2f} to {high:.2f} dBm around the compression point")
    first = max(int(np.searchsorted(pin, low, side="right")) - 1, 0)
    last = min(int(np.searchsorted(pin, high, side="left")), pin.size - 1)
    widest = float(np.diff(pin[first:last + 1]).max())
    if widest > step_db + DRIVE_TOLERANCE:
        raise CompressionError(
            f"a {widest:.2f} dB step lies within {span_db:g} dB of the compression point, "
            f"at most {step_db:g} dB allowed")


def at_drive(pin_dbm, values, pin_at):
    pin, values = _sweep(pin_dbm, values, "values")
    if pin.size < 2:
        raise CompressionError("at least two drive levels are needed")
    if not (pin[0] - DRIVE_TOLERANCE <= pin_at <= pin[-1] + DRIVE_TOLERANCE):
        raise CompressionError(
            f"drive {pin_at:.3f} dBm lies outside the sweep ({pin[0]:.3f} to {pin[-1]:.3f} dBm)")
    return float(np.interp(pin_at, pin, values))


# ----------------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------------

def pae_pct(pout_w, pin_w, pdc_w):
    if not (np.isfinite(pout_w) and np.isfinite(pin_w) and np.isfinite(pdc_w)):
        raise CompressionError("power is not finite")
    if pdc_w <= 0:
        raise CompressionError(f"supply power {pdc_w:g} W is not positive")
    return 100.0 * (pout_w - pin_w) / pdc_w


# ----------------------------------------------------------------------------
# Thermal settling
# ----------------------------------------------------------------------------

def remaining_drift(previous, last, spacing_s, tau_s):
    """Change still to come after the last window, for a single-pole settling.

    Window means of an exponential settle with the same time constant, so
    the two values may be averages over equal windows spacing_s apart.
    """
    if not (spacing_s > 0 and tau_s > 0):
        raise CompressionError("window spacing and time constant must be positive")
    if not (np.isfinite(previous) and np.isfinite(last)):
        raise CompressionError("window values are not finite")
    ratio = np.exp(-spacing_s / tau_s)
    return float((last - previous) * ratio / (1.0 - ratio))


def settled_value(first, middle, last, spacing_s, tau_max_s):
    """End value of a single-pole settling seen in three equal windows.

    The pole is taken from the windows themselves and held to at most
    tau_max_s, so a slow or noisy trace is never carried further than the
    slowest expected settling would carry it. Windows that do not move
    monotonically are taken as settled.
    """
    if not (spacing_s > 0 and tau_max_s > 0):
        raise CompressionError("window spacing and time constant must be positive")
    if not (np.isfinite(first) and np.isfinite(middle) and np.isfinite(last)):
        raise CompressionError("window values are not finite")
    early, late = middle - first, last - middle
    if early == 0 or late == 0 or np.sign(early) != np.sign(late):
        return float(last)
    ratio = min(late / early, float(np.exp(-spacing_s / tau_max_s)))
    return float(last + late * ratio / (1.0 - ratio))


def thermal_tau(nx):
    if int(nx) != nx or not 1 <= nx <= 10:
        raise CompressionError(f"Nx = {nx} is outside the npn13G2 range 1 to 10")
    rth = RTH_4X * (4.0 / nx) ** 0.9
    cth = CTH_4X * (nx * 0.25) ** 0.95
    return rth * cth
