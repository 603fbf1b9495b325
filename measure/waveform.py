# ----------------------------------------------------------------------------
# waveform.py  ngspice wrdata reader and transient reductions
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from measure.errors import WaveformError

MIN_POINTS_PER_CYCLE = 64
TIME_TOLERANCE       = 1e-9     # relative, the print precision of wrdata
GROUND               = ("0", "gnd")


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def _columns(header, path):
    groups = []
    index = 1
    while index < len(header):
        name = header[index]
        pair = index + 1 < len(header) and header[index + 1].lower() == name.lower()
        groups.append((name, index, pair))
        index += 2 if pair else 1

    columns = {}
    for name, index, pair in groups:
        key = name.lower()
        if key in columns:
            raise WaveformError(f"{path}: vector {name} appears twice in the header")
        columns[key] = (index, pair)
    return columns


def read_wrdata(path, names, min_rows=2):
    """Read a file that ngspice wrote with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under the same name, real
    part first, so a real vector named twice in a row would read as complex.
    Lines starting with # are skipped. The scale is returned
    under its own header name (time, frequency) beside the named vectors.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from error

    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        cells = line.split()
        if cells and not cells[0].startswith("#"):
            lines.append((number, cells))
    if not lines:
        raise WaveformError(f"{path}: empty")

    # header
    _, header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no vector names, wrdata needs wr_vecnames")
    columns = _columns(header, path)

    # rows
    rows = lines[1:]
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    table = np.empty((len(rows), len(header)))
    for row, (number, cells) in enumerate(rows):
        if len(cells) != len(header):
            raise WaveformError(
                f"{path}: line {number} has {len(cells)} columns, header has {len(header)}")
        for column, cell in enumerate(cells):
            try:
                table[row, column] = float(cell)
            except ValueError:
                raise WaveformError(f"{path}: line {number} holds '{cell}'") from None
    if not np.isfinite(table).all():
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise WaveformError(f"{path}: line {rows[row][0]} is not finite")

    # Duplicate times mostly come from printing too few digits on a long
    # transient, so a bench with fine steps should set numdgt=12.
    scale = table[:, 0]
    falls = np.flatnonzero(np.diff(scale) <= 0)
    if falls.size:
        raise WaveformError(
            f"{path}: {header[0]} does not increase at line {rows[falls[0] + 1][0]}")

    # vectors
    result = {header[0]: scale}
    for name in names:
        if name.lower() == header[0].lower():
            result[name] = scale
            continue
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no vector {name}")
        index, pair = columns[name.lower()]
        if pair:
            result[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            result[name] = table[:, index].copy()
    return result


# ----------------------------------------------------------------------------
# Trace and window checks
# ----------------------------------------------------------------------------

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise WaveformError("a trace needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise WaveformError("trace is not finite")
    if (np.diff(t) <= 0).any():
        raise WaveformError("time does not increase")
    return t, v


def _window(t, start, stop):
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} is empty")
    slack = TIME_TOLERANCE * max(abs(start), abs(stop))
    if start < t[0] - slack or stop > t[-1] + slack:
        raise WaveformError(
            f"window {start:g} to {stop:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")


def _clip(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def fundamental(t, v, freq, start, stop, points_per_cycle=MIN_POINTS_PER_CYCLE):
    """Complex peak phasor V of v at freq, so that v ~ Re(V exp(j 2 pi freq t)).

    The whole cycles that fit in the window are taken from its start.
    """
    t, v = _trace(t, v)
    _window(t, start, stop)
    if not freq > 0:
        raise WaveformError(f"frequency {freq:g} Hz is not positive")
    if int(points_per_cycle) != points_per_cycle or points_per_cycle < MIN_POINTS_PER_CYCLE:
        raise WaveformError(
            f"{points_per_cycle} points a cycle, a whole number of at least 64 needed")

    cycles = int(np.floor((stop - start) * freq * (1 + TIME_TOLERANCE)))
    if cycles < 1:
        raise WaveformError(f"window {start:g} to {stop:g} s holds no whole cycle")

    # Resample through a cubic spline, because linear interpolation at the
    # 30 to 50 steps a cycle of a typical transient loses about 0.3 % of
    # the amplitude. Breakpoints near the window edges can make it ring.
    count = cycles * int(points_per_cycle)
    grid = start + np.arange(count) / (freq * points_per_cycle)
    first = max(int(np.searchsorted(t, start)) - 3, 0)
    last = min(int(np.searchsorted(t, grid[-1])) + 3, t.size)
    samples = CubicSpline(t[first:last], v[first:last])(grid)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def window_mean(t, v, start, stop):
    t, v = _trace(t, v)
    _window(t, start, stop)
    times, values = _clip(t, v, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def window_peak(t, v, start, stop):
    t, v = _trace(t, v)
    _window(t, start, stop)
    _, values = _clip(t, v, start, stop)
    return float(values.max())


def power_dbm(peak_volts, ohms=50.0):
    amplitude = np.abs(np.asarray(peak_volts))
    if not ohms > 0:
        raise WaveformError(f"load of {ohms:g} ohm is not positive")
    if not (np.isfinite(amplitude).all() and (amplitude > 0).all()):
        raise WaveformError("amplitude must be finite and above zero")
    power = 10.0 * np.log10(amplitude**2 / (2.0 * ohms) / 1e-3)
    return float(power) if power.ndim == 0 else power


# ----------------------------------------------------------------------------
# Device terminals in a flattened netlist
# ----------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WaveformError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower().split() for line in lines]


def subckt_devices(text, models, top=""):
    """Every instance of the given subcircuit models, flattened as ngspice names it.

    Returns (path, nets) pairs, nets being the instance's own nodes in order
    and named as the simulator writes them (xdut.xamp.n, or n at the top).
    ngspice takes gnd as node 0 at every level. Only X lines are followed,
    since the kit's MOS devices are subcircuits.
    """
    models = {name.lower() for name in models}
    definitions = {}
    top_lines = []
    current = None
    for tokens in _logical_lines(text):
        if tokens[0] == ".subckt":
            if current is not None:
                raise WaveformError(f"subcircuit {tokens[1]} opens inside {current[0]}")
            current = (tokens[1], [t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise WaveformError(".ends without .subckt")
            definitions[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(tokens)
        else:
            top_lines.append(tokens)
    if current is not None:
        raise WaveformError(f"subcircuit {current[0]} is not closed")

    devices = []

    def walk(lines, prefix, mapping, depth):
        if depth > 32:
            raise WaveformError("subcircuits nest deeper than 32 levels")
        for tokens in lines:
            if not tokens[0].startswith("x"):
                continue
            words = [t for t in tokens[1:] if "=" not in t]
            if not words:
                raise WaveformError(f"instance {tokens[0]} names no subcircuit")
            cell, nodes = words[-1], words[:-1]
            path = prefix + tokens[0]
            nets = ["0" if n in GROUND else mapping.get(n, prefix + n) for n in nodes]
            if cell in models:
                devices.append((path, nets))
            elif cell in definitions:
                ports, body = definitions[cell]
                if len(ports) != len(nets):
                    raise WaveformError(
                        f"{path} has {len(nets)} nodes, {cell} has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, nets)), depth + 1)

    walk(top_lines, top, {}, 0)
    return devices


def terminal_stress(traces, devices, pairs=((1, 2), (1, 0))):
    """Largest |v(a) - v(b)| of every device over the given terminal pairs.

    traces maps net names to arrays of one length; node 0 reads zero. The
    default pairs are gate-source and gate-drain of a d g s b device.
    Returns (path, pair, volts) of the worst, and the largest value of each
    device.
    """
    if not devices:
        raise WaveformError("no devices to judge")
    length = None
    for name, values in traces.items():
        if length is None:
            length = np.shape(values)
        elif np.shape(values) != length:
            raise WaveformError(f"trace {name} differs in length")
    if length is None:
        raise WaveformError("no traces")

    def trace(net):
        if net == "0":
            return np.zeros(length)
        if net not in traces:
            raise WaveformError(f"no trace of net {net}")
        values = np.asarray(traces[net], dtype=float)
        if not np.isfinite(values).all():
            raise WaveformError(f"trace of net {net} is not finite")
        return values

    worst = None
    each = {}
    for path, nets in devices:
        largest = -1.0
        for a, b in pairs:
            if max(a, b) >= len(nets):
                raise WaveformError(f"{path} has no terminal {max(a, b) + 1}")
            value = float(np.max(np.abs(trace(nets[a]) - trace(nets[b]))))
            largest = max(largest, value)
            if worst is None or value > worst[2]:
                worst = (path, (a, b), value)
        each[path] = largest
    return worst, each
