# ----------------------------------------------------------------------------
# sparams.py  two-port figures from ngspice .sp results
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np
import skrf

from measure import worst
from measure.errors import SparamError
from measure.waveform import read_wrdata

VECTORS        = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
EDGE_TOLERANCE = 1e-9     # relative, the print precision of wrdata


class HarmonicLoad(NamedTuple):
    carrier_ohm: float
    second_ohm:  float
    ratio:       float      # second harmonic over carrier


# ----------------------------------------------------------------------------
# Network
# ----------------------------------------------------------------------------

def network(frequency, s11, s12, s21, s22, z0=50.0):
    frequency = np.asarray(frequency, dtype=float)
    terms = [np.asarray(term, dtype=complex) for term in (s11, s12, s21, s22)]
    if frequency.ndim != 1 or frequency.size == 0:
        raise SparamError("frequency must be a non-empty 1-D array")
    if any(term.shape != frequency.shape for term in terms):
        raise SparamError("each S-parameter needs one value per frequency")
    if not (np.isfinite(frequency).all() and all(np.isfinite(term).all() for term in terms)):
        raise SparamError("S-parameters are not finite")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise SparamError("frequency must be positive and increasing")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = terms
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)


def read_network(path, z0=50.0):
    """Network from a wrdata file of the four S-parameters against frequency."""
    data = read_wrdata(path, VECTORS)
    if "frequency" not in data:
        raise SparamError(f"{path}: scale is not frequency")
    for name in VECTORS:
        if not np.iscomplexobj(data[name]):
            raise SparamError(f"{path}: {name} is written as a real vector")
    return network(data["frequency"], *(data[name] for name in VECTORS), z0=z0)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _span(network, limits, what):
    low, high = limits
    frequency = network.f
    if not low < high:
        raise SparamError(f"{what} {low:g} to {high:g} Hz is empty")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise SparamError(
            f"{what} {low:g} to {high:g} Hz is not covered by the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if not inside.any():
        raise SparamError(f"no frequency point in {what} {low:g} to {high:g} Hz")
    return inside


def figures(network, band=(59e9, 62e9), stability=(1e9, 120e9)):
    if network.nports != 2:
        raise SparamError(f"{network.nports}-port network, a two-port is needed")
    in_band = _span(network, band, "band")
    in_range = _span(network, stability, "stability range")

    s = network.s[in_range]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore"):
        s21_db = 20 * np.log10(network.s_mag[in_band, 1, 0])
        s11_db = 20 * np.log10(network.s_mag[in_band, 0, 0])

    return {
        "gain_min_db": worst.least(s21_db),
        "s11_max_db":  worst.greatest(s11_db),
        "k_min":       worst.least(network.stability[in_range]),
        "delta_max":   worst.greatest(delta),
    }


# ----------------------------------------------------------------------------
# Impedance at the harmonics
# ----------------------------------------------------------------------------

def _at_frequency(frequency, values, target, what):
    match = np.flatnonzero(np.abs(frequency - target) <= EDGE_TOLERANCE * target)
    if match.size != 1:
        raise SparamError(f"{what}: no single point at {target:g} Hz")
    return complex(values[match[0]])


def harmonic_load(path, name, carrier_hz):
    """Impedance magnitude at the carrier and at twice it, from a 1 A AC probe.

    The vector is the probed node's voltage, so it reads in ohms.
    """
    data = read_wrdata(path, [name], min_rows=2)
    if "frequency" not in data:
        raise SparamError(f"{path}: scale is not frequency")
    if not np.iscomplexobj(data[name]):
        raise SparamError(f"{path}: {name} is written as a real vector")
    if not carrier_hz > 0:
        raise SparamError(f"carrier {carrier_hz:g} Hz is not positive")
    carrier = abs(_at_frequency(data["frequency"], data[name], carrier_hz, path))
    second = abs(_at_frequency(data["frequency"], data[name], 2 * carrier_hz, path))
    if not carrier > 0:
        raise SparamError(f"{path}: impedance at the carrier is zero")
    return HarmonicLoad(carrier_ohm=carrier, second_ohm=second, ratio=second / carrier)
