# ----------------------------------------------------------------------------
# model_fit.py  block netlists and fits of the real-number model
# ----------------------------------------------------------------------------
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq, least_squares

from measure.errors import MeasureError

Z0         = 50.0
CARRIER_HZ = 60.5e9

# Tolerances far under the written precision, so that the last bits of a
# simulation, which differ between CPUs, move a fit far less than its last
# written digit.
TOLERANCE   = 1e-14
EVALUATIONS = 20000
DIGITS      = 4


class ModelFitError(MeasureError):
    pass


def _array(values, what, complex_ok=False):
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.ndim != 1 or array.size == 0:
        raise ModelFitError(f"{what} must be a non-empty 1-D array")
    if not np.isfinite(array).all():
        raise ModelFitError(f"{what} is not finite")
    return array


def _solve(residual, start, **options):
    result = least_squares(residual, start, ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE,
                           max_nfev=EVALUATIONS, **options)
    if result.status <= 0:
        raise ModelFitError(f"a fit stopped unconverged: {result.message}")
    return result


def _least_cost(residual, starts, bounds):
    """The least-squares fit of least cost over several starting points."""
    best = None
    for start in starts:
        result = _solve(residual, start, bounds=bounds)
        if best is None or result.cost < best.cost:
            best = result
    return best


# ----------------------------------------------------------------------------
# Block netlists
# ----------------------------------------------------------------------------

def split_chain(text, subckt, instance, node, new_node):
    """The RF chain subcircuit cut at one inner node of one instance.

    The named instance's connection to node moves to new_node. Both become
    ports, after the first, so that the two sides of the cut can be
    simulated apart. The subcircuit is renamed SUBCKT_split.
    """
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", subckt.lower()]]
    if len(start) != 1:
        raise ModelFitError(f"subcircuit {subckt} appears {len(start)} times, once needed")
    first = start[0]
    ends = [k for k in range(first + 1, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise ModelFitError(f"subcircuit {subckt} has no .ends")
    last = ends[0]

    header = lines[first].split()
    ports = header[2:]
    if not ports or node in ports:
        raise ModelFitError(f"{node} must be an inner node of {subckt}")
    if any(new_node in line.split() for line in lines[first:last]):
        raise ModelFitError(f"{new_node} is already a node of {subckt}")
    ports[1:1] = [node, new_node]
    body = []
    found = 0
    users = 0
    for line in lines[first + 1:last]:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            if node not in words[1:]:
                raise ModelFitError(f"instance {instance} does not connect to {node}")
            words = [words[0]] + [new_node if word == node else word for word in words[1:]]
            line = "  ".join(words)
            found += 1
        elif words and not words[0].startswith("*") and node in words[1:]:
            users += 1
        body.append(line)
    if found != 1:
        raise ModelFitError(f"instance {instance} appears {found} times in {subckt}, once needed")
    if users == 0:
        raise ModelFitError(f"nothing but {instance} connects to {node}, so there is no cut")
    split = [f".subckt {subckt}_split {' '.join(ports)}"] + body + [lines[last]]
    return "\n".join(split) + "\n"


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

class Cascade(NamedTuple):
    chain:        np.ndarray    # S21 of the joined chain
    driver:       np.ndarray    # interstage voltage over source EMF
    output:       np.ndarray    # RFOUT voltage over interstage voltage
    driver_load:  np.ndarray    # impedance into the output stage (port 3)
    output_source: np.ndarray   # impedance back into the driver (port 2)


def join_ports(s):
    """Join ports 2 and 3 of a four-port (ports 1 to 4, z0 = 50 ohm).

    Port 1 is the driver input, 2 the driver output, 3 the output stage
    input and 4 RFOUT. Any coupling between the blocks through shared bias
    or supply is kept. Port 1 is driven from 50 ohm and port 4 is loaded with
    50 ohm.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or s.shape[0] == 0:
        raise ModelFitError("a four-port needs S of shape (frequencies, 4, 4)")
    if not np.isfinite(s).all():
        raise ModelFitError("S-parameters are not finite")

    chain = np.empty(s.shape[0], dtype=complex)
    driver = np.empty_like(chain)
    output = np.empty_like(chain)
    for k, matrix in enumerate(s):
        # a2 = b3 and a3 = b2, with a1 = 1 and a4 = 0
        inner = np.array([[matrix[2, 1], matrix[2, 2]], [matrix[1, 1], matrix[1, 2]]])
        drive = np.array([matrix[2, 0], matrix[1, 0]])
        system = np.eye(2) - inner
        if abs(np.linalg.det(system)) < 1e-12:
            raise ModelFitError("the joined ports form a singular loop")
        a2, a3 = np.linalg.solve(system, drive)
        b4 = matrix[3, 0] + matrix[3, 1] * a2 + matrix[3, 2] * a3
        interstage = np.sqrt(Z0) * (a2 + a3)
        emf = 2.0 * np.sqrt(Z0)
        chain[k] = b4
        driver[k] = interstage / emf
        output[k] = np.sqrt(Z0) * b4 / interstage
    load = Z0 * (1 + s[:, 2, 2]) / (1 - s[:, 2, 2])
    source = Z0 * (1 + s[:, 1, 1]) / (1 - s[:, 1, 1])
    return Cascade(chain, driver, output, load, source)


def resonance_db(freq, gain, centres, qualities):
    """|H| in dB of g over one or more second-order resonances."""
    freq = np.asarray(freq, dtype=float)
    result = 20.0 * np.log10(gain) * np.ones_like(freq)
    for centre, quality in zip(centres, qualities):
        detune = freq / centre - centre / freq
        result -= 10.0 * np.log10(1.0 + (quality * detune) ** 2)
    return result


class Resonances(NamedTuple):
    gain:      float
    centres:   tuple
    qualities: tuple
    worst_db:  float


def fit_resonances(freq, gain_db, count):
    """g, centres and qualities of count resonances fitted to a gain in dB.

    Starts are spread over the band, and the fit with the least worst error
    is kept, so the result does not hang on one start.
    """
    freq = _array(freq, "frequency")
    gain_db = _array(gain_db, "gain")
    if freq.shape != gain_db.shape:
        raise ModelFitError("frequency and gain must be of one length")
    if count not in (1, 2):
        raise ModelFitError("one or two resonances")
    if freq.size < 3 * count + 2:
        raise ModelFitError(f"{freq.size} points are too few for {count} resonances")
    if freq[0] <= 0 or (np.diff(freq) <= 0).any():
        raise ModelFitError("frequency must be positive and increasing")

    low, high = freq[0], freq[-1]
    peak = 10 ** (gain_db.max() / 20)
    if count == 1:
        starts = [[peak, centre, quality] for centre in (0.6 * low, low, 0.5 * (low + high), high)
                  for quality in (0.5, 1.0, 3.0)]
    else:
        starts = [[peak * 1.3, first, 2.0, second, 1.5]
                  for first in (0.9 * low, low, 0.5 * (low + high))
                  for second in (0.5 * (low + high), high, 1.1 * high)]

    def model(q):
        return resonance_db(freq, q[0], q[1::2], q[2::2])

    best = None
    for start in starts:
        scale = [1.0] + [1e9, 1.0] * count
        bounds_low = [1e-3] + [0.2 * low, 0.0] * count
        bounds_high = [1e3] + [5.0 * high, 50.0] * count
        result = _solve(lambda q: model(q) - gain_db, start, x_scale=scale,
                        bounds=(bounds_low, bounds_high))
        worst = float(np.max(np.abs(result.fun)))
        if best is None or worst < best[1]:
            best = (result.x, worst)
    values, worst = best
    return Resonances(float(values[0]), tuple(float(v) for v in values[1::2]),
                      tuple(float(v) for v in values[2::2]), worst)


# ----------------------------------------------------------------------------
# Neighbour impedances
# ----------------------------------------------------------------------------
# A block is simulated between lumped networks that present its neighbour's
# impedance at the carrier and near it at the second and third harmonics,
# because a plain R with L or C puts the harmonics far off and moved the
# stages' compression by up to 0.1 dB.

TOPOLOGIES = ("rl_rc", "rc_shunt", "rl_shunt")
HARMONIC_WEIGHTS = (30.0, 1.0, 0.3)
ELEMENT_RANGE = {"r": (1e-2, 1e4), "l": (1e-13, 1e-9), "c": (1e-15, 1e-11)}
ELEMENTS = {"rl_rc": "rlrc", "rc_shunt": "rrc", "rl_shunt": "rrl"}


class Network(NamedTuple):
    topology: str
    values:   tuple     # ohm, H, F in the order of the topology
    worst_ohm: float    # largest miss at the harmonics, carrier included
    carrier_ohm: float  # miss at the carrier


def network_impedance(topology, values, freq):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    if topology == "rl_rc":                 # (R1 + L1) || (R2 + C2)
        r1, l1, r2, c2 = values
        first = r1 + 1j * omega * l1
        second = r2 + 1 / (1j * omega * c2)
        return first * second / (first + second)
    if topology == "rc_shunt":              # R1 + (R2 || C2)
        r1, r2, c2 = values
        return r1 + 1 / (1 / r2 + 1j * omega * c2)
    if topology == "rl_shunt":              # R1 + (R2 || L2)
        r1, r2, l2 = values
        return r1 + 1 / (1 / r2 + 1 / (1j * omega * l2))
    raise ModelFitError(f"unknown topology {topology}")


def fit_network(freq, impedance, carrier_tolerance_ohm=0.05):
    """Positive lumped one-port matching impedance at the listed harmonics.

    The first frequency is the carrier, matched within carrier_tolerance_ohm;
    the others are matched as closely as the topologies allow. Elements stay
    within ELEMENT_RANGE, so that a network never loses its DC path or
    carries a value that the simulator cannot solve with.
    """
    freq = _array(freq, "frequency")
    impedance = _array(impedance, "impedance", complex_ok=True)
    if freq.shape != impedance.shape or freq.size != len(HARMONIC_WEIGHTS):
        raise ModelFitError(f"{len(HARMONIC_WEIGHTS)} frequencies and impedances needed")
    if (impedance.real <= 0).any():
        raise ModelFitError("a passive neighbour needs a positive real part")
    weights = np.array(HARMONIC_WEIGHTS)
    resistance = float(abs(impedance[0]))
    time_constant = 1 / (2 * np.pi * freq[0])
    starts = {
        "rl_rc":    [[r1, resistance * time_constant * k, r2, time_constant / resistance / k]
                     for r1 in (0.05 * resistance, 0.5 * resistance)
                     for r2 in (0.3 * resistance, resistance) for k in (0.5, 1.0, 2.0)],
        "rc_shunt": [[r1, r2, time_constant / resistance * k]
                     for r1 in (0.1 * resistance, 0.4 * resistance)
                     for r2 in (resistance, 5 * resistance) for k in (0.5, 1.0, 2.0)],
        "rl_shunt": [[r1, r2, resistance * time_constant * k]
                     for r1 in (0.1 * resistance, 0.4 * resistance)
                     for r2 in (resistance, 5 * resistance) for k in (0.5, 1.0, 2.0)],
    }

    best = None
    for topology in TOPOLOGIES:
        for start in starts[topology]:
            def residual(logs):
                miss = (network_impedance(topology, np.exp(logs), freq) - impedance) * weights
                return np.concatenate([miss.real, miss.imag])
            kinds = ELEMENTS[topology]
            low = np.log([ELEMENT_RANGE[kind][0] for kind in kinds])
            high = np.log([ELEMENT_RANGE[kind][1] for kind in kinds])
            result = _solve(residual, np.clip(np.log(start), low, high), bounds=(low, high))
            values = tuple(float(v) for v in np.exp(result.x))
            miss = np.abs(network_impedance(topology, values, freq) - impedance)
            candidate = Network(topology, values, float(miss.max()), float(miss[0]))
            if candidate.carrier_ohm > carrier_tolerance_ohm:
                continue
            if best is None or candidate.worst_ohm < best.worst_ohm:
                best = candidate
    if best is None:
        raise ModelFitError(f"no network matches {impedance[0]:.2f} ohm at the carrier")
    return best


def network_lines(name, network):
    """A two-terminal ngspice subcircuit NAME a b for a fitted network."""
    values = [f"{value:.{DIGITS}g}" for value in network.values]
    lines = [f".subckt {name} a b"]
    if network.topology == "rl_rc":
        lines += [f"r1 a m1 {values[0]}", f"l1 m1 b {values[1]}",
                  f"r2 a m2 {values[2]}", f"c2 m2 b {values[3]}"]
    elif network.topology == "rc_shunt":
        lines += [f"r1 a m1 {values[0]}", f"r2 m1 b {values[1]}", f"c2 m1 b {values[2]}"]
    elif network.topology == "rl_shunt":
        lines += [f"r1 a m1 {values[0]}", f"r2 m1 b {values[1]}", f"l2 m1 b {values[2]}"]
    else:
        raise ModelFitError(f"unknown topology {network.topology}")
    return "\n".join(lines + [".ends"]) + "\n"


# ----------------------------------------------------------------------------
# AM-AM
# ----------------------------------------------------------------------------

def rapp(vin, gain, a, vsat, p):
    """Rapp law on the small-signal output, with a linear gain term a."""
    vin = np.asarray(vin, dtype=float)
    x = gain * vin * (1.0 + a * vin)
    return x / (1.0 + (x / vsat) ** (2.0 * p)) ** (1.0 / (2.0 * p))


class Compression(NamedTuple):
    a:        float     # 1/V
    vsat:     float     # V
    p:        float
    worst_db: float     # over the fitted levels
    levels:   int
    deepest_db: float   # deepest compression among the fitted levels


def fit_compression(vin, vout, gain, deepest_db=4.0, least_db=1.5):
    """a, vsat and p of the Rapp law, the small-signal gain held.

    Levels down to deepest_db of compression are fitted in dB. The data must
    reach least_db of compression, or the law's knee would be a guess.
    """
    vin = _array(vin, "input amplitude")
    vout = _array(vout, "output amplitude")
    if vin.shape != vout.shape:
        raise ModelFitError("input and output amplitudes must be of one length")
    if (vin <= 0).any() or (vout <= 0).any():
        raise ModelFitError("amplitudes must be positive")
    if (np.diff(vin) <= 0).any():
        raise ModelFitError("input amplitudes do not rise")
    if not (np.isfinite(gain) and gain > 0):
        raise ModelFitError("small-signal gain must be positive")

    compression = 20 * np.log10(vout / (gain * vin))
    used = compression >= -deepest_db
    if compression.min() > -least_db:
        raise ModelFitError(f"the levels reach only {-compression.min():.2f} dB of compression, "
                            f"{least_db:g} dB needed")
    if np.count_nonzero(used) < 5:
        raise ModelFitError("fewer than five levels within the fitted compression")

    def residual(q):
        return 20 * np.log10(rapp(vin[used], gain, *q) / vout[used])

    saturation = float(vout.max())
    best = _least_cost(residual,
                       ([0.0, saturation, 1.0], [0.5, 1.5 * saturation, 0.7],
                        [-0.1, saturation, 2.5]),
                       ([-0.5 / vin.max(), 1e-3, 0.2], [20.0, 20.0, 20.0]))
    a, vsat, p = (float(v) for v in best.x)
    return Compression(a, vsat, p, float(np.max(np.abs(best.fun))), int(np.count_nonzero(used)),
                       float(-compression[used].min()))


# ----------------------------------------------------------------------------
# Output stage input under drive
# ----------------------------------------------------------------------------
# As the output stage is driven harder its input impedance moves, and the
# driver, a source of impedance z_source, gives it more or less voltage
# than into the small-signal load z_load it was simulated with.

def load_shift_db(z_input, z_source, z_load):
    """Change of the driver's output voltage with the load, Thevenin source."""
    z_input = np.asarray(z_input, dtype=complex)
    if not (np.isfinite(z_input).all() and np.isfinite(z_source) and np.isfinite(z_load)):
        raise ModelFitError("impedances are not finite")
    if abs(z_source + z_load) == 0 or (np.abs(z_source + z_input) == 0).any():
        raise ModelFitError("source and load cancel")
    ratio = np.abs(z_input / (z_source + z_input)) / abs(z_load / (z_source + z_load))
    return 20 * np.log10(ratio)


def load_shift_law(vin, lmax, vl, n):
    u = (np.asarray(vin, dtype=float) / vl) ** n
    return lmax * u / (1.0 + u)


class LoadShift(NamedTuple):
    lmax:     float     # dB
    vl:       float     # V
    n:        float
    worst_db: float


def fit_load_shift(vin, shift_db):
    """lmax, vl and n of the driver's voltage shift against the interstage amplitude."""
    vin = _array(vin, "input amplitude")
    shift_db = _array(shift_db, "shift")
    if vin.shape != shift_db.shape or vin.size < 5:
        raise ModelFitError("at least five levels, one shift each")
    if (vin <= 0).any() or (np.diff(vin) <= 0).any():
        raise ModelFitError("input amplitudes must be positive and rise")

    def residual(q):
        return load_shift_law(vin, *q) - shift_db

    end = float(shift_db[np.argmax(np.abs(shift_db))])
    best = _least_cost(residual,
                       [[2 * end if end else 0.1, knee, order]
                        for knee in (0.5 * vin.max(), vin.max(), 2 * vin.max())
                        for order in (2.0, 4.0)],
                       ([-6.0, 1e-3, 0.5], [6.0, 100.0, 10.0]))
    lmax, vl, n = (float(v) for v in best.x)
    return LoadShift(lmax, vl, n, float(np.max(np.abs(best.fun))))


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def supply_current(vin, iq, di, vk, m):
    u = (np.asarray(vin, dtype=float) / vk) ** m
    return iq + di * u / (1.0 + u)


class Supply(NamedTuple):
    iq:        float    # A
    di:        float    # A
    vk:        float    # V
    m:         float
    worst_pct: float


def fit_supply(vin, current):
    """iq, di, vk and m of the stage's DC current against its input amplitude."""
    vin = _array(vin, "input amplitude")
    current = _array(current, "current")
    if vin.shape != current.shape or vin.size < 5:
        raise ModelFitError("at least five levels, one current each")
    if (vin <= 0).any() or (current <= 0).any():
        raise ModelFitError("amplitudes and currents must be positive")

    def residual(q):
        return (supply_current(vin, *q) - current) / current

    rise = max(float(current.max() - current.min()), 1e-6)
    best = _least_cost(residual,
                       [[float(current.min()), 2 * rise, knee, order]
                        for knee in (0.5 * vin.max(), vin.max(), 2 * vin.max())
                        for order in (1.5, 2.5)],
                       ([0, 0, 1e-3, 0.5], [1, 1, 100, 8]))
    iq, di, vk, m = (float(v) for v in best.x)
    return Supply(iq, di, vk, m, float(100 * np.max(np.abs(best.fun))))


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def ln_bessel_i0(x):
    from scipy.special import i0e
    x = np.asarray(x, dtype=float)
    return np.log(i0e(x)) + np.abs(x)


def detector_reading(vout, r0, c, nvt):
    """DET_P - DET_N of a peak detector seeing c times the RFOUT amplitude."""
    return r0 + nvt * ln_bessel_i0(c * np.asarray(vout, dtype=float) / nvt)


def detector_edge_dbm(tap, r0, c, nvt, low_dbm=-40.0, high_dbm=30.0):
    """Output power in dBm at which the law's reading crosses a tap."""
    def miss(pout_dbm):
        vout = np.sqrt(2 * Z0 * 1e-3 * 10 ** (pout_dbm / 10))
        return float(detector_reading(vout, r0, c, nvt)) - tap

    if not all(np.isfinite(v) for v in (tap, r0, c, nvt)):
        raise ModelFitError("tap or law is not finite")
    if not miss(low_dbm) < 0 < miss(high_dbm):
        raise ModelFitError(f"the law does not cross {1e3 * tap:.2f} mV between {low_dbm:g} "
                            f"and {high_dbm:g} dBm")
    return float(brentq(miss, low_dbm, high_dbm, xtol=1e-9))


class Detector(NamedTuple):
    r0:       float     # V
    c:        float
    nvt:      float     # V
    worst_db: float     # reading error as output power, over the levels


def fit_detector(pout_dbm, reading_v):
    pout_dbm = _array(pout_dbm, "output power")
    reading_v = _array(reading_v, "reading")
    if pout_dbm.shape != reading_v.shape or pout_dbm.size < 4:
        raise ModelFitError("at least four levels, one reading each")
    if (np.diff(pout_dbm) <= 0).any():
        raise ModelFitError("output powers do not rise")
    if (np.diff(reading_v) <= 0).any():
        raise ModelFitError("readings do not rise with output power")
    vout = np.sqrt(2 * Z0 * 1e-3 * 10 ** (pout_dbm / 10))

    def residual(q):
        return (detector_reading(vout, *q) - reading_v) / reading_v

    best = _least_cost(residual,
                       [[0.0, c, nvt] for c in (0.3, 0.7, 1.0) for nvt in (0.026, 0.04)],
                       ([-1.0, 1e-3, 5e-3], [1.0, 5.0, 0.5]))
    r0, c, nvt = (float(v) for v in best.x)

    # error as output power, from the local slope of the law
    step = 0.01
    slope = (np.log(detector_reading(vout * 10 ** (step / 20), r0, c, nvt))
             - np.log(detector_reading(vout, r0, c, nvt))) / step
    error_db = np.log(detector_reading(vout, r0, c, nvt) / reading_v) / slope
    return Detector(r0, c, nvt, float(np.max(np.abs(error_db))))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
# One SystemVerilog localparam a line, so that the model includes the file
# and a missing or misspelt name stops its compilation.

PARAMETER = re.compile(r"^localparam real (\w+)\s*=\s*(\S+);$")


def write_params(path, params, first_line):
    if not first_line.startswith("//"):
        raise ModelFitError("the first line must be a // comment")
    lines = [first_line]
    width = max(len(name) for name in params)
    for name, value in params.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ModelFitError(f"parameter name {name} is not a plain identifier")
        if not np.isfinite(value):
            raise ModelFitError(f"parameter {name} is not finite")
        lines.append(f"localparam real {name:<{width}} = {value:.{DIGITS}g};")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelFitError(f"{path}: cannot be read ({error.strerror})") from error
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("//"):
            continue
        match = PARAMETER.match(stripped)
        if not match:
            raise ModelFitError(f"{path}: line {number} is not a parameter: '{stripped}'")
        name, value = match.groups()
        if name in params:
            raise ModelFitError(f"{path}: {name} is set twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise ModelFitError(f"{path}: line {number} holds '{value}'") from None
    if not params:
        raise ModelFitError(f"{path}: no parameters")
    return params


# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------

def read_sweep(path, columns):
    """Columns of a CSV written by the model bench, after # comment lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelFitError(f"{path}: cannot be read ({error.strerror})") from error
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ModelFitError(f"{path}: empty")
    number, header = lines[0]
    if header != ",".join(columns):
        raise ModelFitError(f"{path}: line {number} is '{header}', expected '{','.join(columns)}'")
    rows = []
    for number, line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(columns):
            raise ModelFitError(f"{path}: line {number} has {len(cells)} columns")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise ModelFitError(f"{path}: line {number} holds '{line}'") from None
    if len(rows) < 2:
        raise ModelFitError(f"{path}: {len(rows)} rows, at least two needed")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise ModelFitError(f"{path}: values are not finite")
    return {name: table[:, k] for k, name in enumerate(columns)}
