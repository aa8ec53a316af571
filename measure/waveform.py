"""Reading ngspice wrdata files, crossings, frequency, amplitude and harmonics."""
import math
import pathlib

import numpy as np


class MeasurementError(ValueError):
    """A waveform that can't give the figure asked for."""


def read_lines(path):
    """Lines of a simulator output file; a file that can't be read is a measurement error."""
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = read_lines(path)
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    # ngspice writes the last time point twice, at times with a last-digit difference, so a
    # last row at the same time whose values agree to 1e-7 of the signal range is dropped
    if len(rows) >= 2 and rows[-1][0] == rows[-2][0]:
        scale = np.max(np.abs(data), axis=0) + 1e-12
        if np.all(np.abs(data[-1] - data[-2]) <= 1e-7 * scale):
            data = data[:-1]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def last_of_repeated_times(waves):
    """The waves with each run of equal time points cut to its last, and time strictly increasing.

    ngspice can take steps shorter than wrdata's time resolution next to a breakpoint, which print
    as repeated times; the last of them is the state after the step. Time that falls is an error.
    """
    time = np.asarray(waves.get("time", []), dtype=float)
    if time.size < 2:
        raise MeasurementError("fewer than two time points")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError("time falls")
    keep = np.append(steps > 0, True)
    return {name: np.asarray(values)[keep] for name, values in waves.items()}


def read_raw(path):
    """Columns of a real binary ngspice raw file (one transient plot), keyed as wrdata keys them."""
    try:
        content = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    header = content[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in header[index + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: header without variable and point counts") from error
    if fields.get("Flags") != "real" or len(names) != count or count < 2:
        raise MeasurementError(f"{path}: not a real plot of {count} variables with their names")
    data = np.frombuffer(content, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise MeasurementError(f"{path}: {data.size} values, {count * points} expected")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasurementError("time and value must be equal 1-D arrays of three points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges_after(t, v, start, cycles, level, stop=None):
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if stop is not None:
        if stop <= start:
            raise MeasurementError("stop must follow start")
        edges = edges[edges <= stop]
    if cycles is not None:
        if cycles < 1:
            raise MeasurementError("cycles must be at least 1")
        if edges.size < cycles + 1:
            raise MeasurementError(f"{edges.size} rising edges after {start:g} s, {cycles + 1} needed")
        edges = edges[:cycles + 1]
    elif edges.size < 2:
        raise MeasurementError(f"fewer than two rising edges after {start:g} s")
    return edges


def frequency(t, v, start=0.0, cycles=None, level=0.0, stop=None):
    """Mean frequency over whole cycles between rising crossings after start (and before stop)."""
    edges = _edges_after(t, v, start, cycles, level, stop)
    return (edges.size - 1) / (edges[-1] - edges[0])


def _vertex(t, v, index):
    """Extreme of the parabola through a sample and its two neighbours, or the sample itself."""
    if index == 0 or index == len(v) - 1:
        return float(v[index])
    x = t[index - 1:index + 2] - t[index]
    y = v[index - 1:index + 2]
    a, b, c = np.polyfit(x / x[-1], y, 2)
    if a == 0:
        return float(v[index])
    vertex = -b / (2 * a)
    # a vertex beyond the neighbours means a kink, not a smooth extreme
    if not x[0] / x[-1] <= vertex <= 1:
        return float(v[index])
    return float(c - b * b / (4 * a))


def amplitude(t, v, start, stop, interpolate=False):
    """Mean half peak-to-peak over the whole cycles between start and stop.

    With interpolate, each cycle's maximum and minimum are placed by a parabola through the
    extreme sample and its neighbours, so that a 20 ps time step reads a 2.4 GHz swing within 0.1%.
    """
    t, v = _check(t, v)
    if stop <= start:
        raise MeasurementError("stop must follow start")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"fewer than 10 points between {start:g} and {stop:g} s")
    middle = 0.5 * (np.max(v[inside]) + np.min(v[inside]))
    edges = crossings(t, v, middle, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasurementError(f"fewer than two cycles between {start:g} and {stop:g} s")
    halves = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = np.nonzero((t >= first) & (t <= last))[0]
        if cycle.size < 4:
            raise MeasurementError("too few points a cycle to find its peaks")
        high, low = cycle[np.argmax(v[cycle])], cycle[np.argmin(v[cycle])]
        if interpolate:
            halves.append(0.5 * (_vertex(t, v, high) - _vertex(t, v, low)))
        else:
            halves.append(0.5 * (v[high] - v[low]))
    return float(np.mean(halves))


def whole_cycles(t, reference, start, cycles, level=0.0):
    """First and last of cycles + 1 rising crossings of reference after start, and its frequency."""
    edges = _edges_after(t, reference, start, cycles, level)
    return float(edges[0]), float(edges[-1]), (edges.size - 1) / (edges[-1] - edges[0])


def harmonics(t, v, start, stop, frequency_hz, orders=(1, 2, 3)):
    """Peak amplitudes of v at the given multiples of frequency_hz, from start to stop.

    The window must span whole cycles of frequency_hz. The samples are joined by straight lines
    and each segment's product with the complex exponential is integrated exactly, so the
    simulator's uneven time points need no resampling.
    """
    t, v = _check(t, v)
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasurementError("frequency must be positive")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 8 * max(orders) * (stop - start) * frequency_hz:
        raise MeasurementError("fewer than eight points a cycle of the highest harmonic")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    step = np.diff(times)
    slope = np.diff(values) / step
    amplitudes = []
    for order in orders:
        if order < 1:
            raise MeasurementError("harmonic orders start at 1")
        omega = 2 * np.pi * order * frequency_hz
        turn = np.exp(-1j * omega * step)
        # integral over each segment of (v0 + slope u) exp(-j omega (t0 + u)), u from 0 to step
        flat = (1 - turn) / (1j * omega)
        ramp = -step * turn / (1j * omega) + (1 - turn) / (1j * omega) ** 2
        total = np.sum(np.exp(-1j * omega * times[:-1]) * (values[:-1] * flat + slope * ramp))
        amplitudes.append(float(2 * abs(total) / (stop - start)))
    return amplitudes


def line_power(t, v, reference, start, cycles, load_ohm):
    """Power of v at the reference's frequency into a load, with v's H2 and H3.

    The window is cycles whole cycles of reference from its first rising crossing after start, so
    an output that runs at another frequency reads low. Returns (dBm, H2 dBc, H3 dBc).
    """
    first, last, reference_hz = whole_cycles(t, reference, start, cycles)
    fundamental, second, third = harmonics(t, v, first, last, reference_hz)
    if not (second > 0 and third > 0):
        raise MeasurementError("a harmonic with no amplitude at all")
    return (power_dbm(fundamental, load_ohm), 20 * math.log10(second / fundamental),
            20 * math.log10(third / fundamental))


def uniform_steps(t, start, stop, step, tolerance=0.01):
    """Checks that every time step from start to stop equals step within tolerance (relative)."""
    t = np.asarray(t, dtype=float)
    inside = t[(t >= start) & (t <= stop)]
    if inside.size < 3 or inside[-1] - inside[0] < 0.5 * (stop - start):
        raise MeasurementError(f"too few time points between {start:g} and {stop:g} s")
    steps = np.diff(inside)
    off = np.abs(steps / step - 1) > tolerance
    if np.any(off):
        raise MeasurementError(f"{np.count_nonzero(off)} of {steps.size} time steps between {start:g} and "
                               f"{stop:g} s differ from {step:g} s (from {steps.min():.3g} to {steps.max():.3g} s)")


def cycle_swings(t, v, start=None):
    """Half peak-to-peak of each whole cycle between rising zero crossings (after start).

    Returns the crossings and the swings, one fewer.
    """
    t, v = _check(t, v)
    edges = crossings(t, v, 0.0, "rise")
    if start is not None:
        edges = edges[edges >= start]
    first = np.searchsorted(t, edges[:-1], side="left")
    last = np.searchsorted(t, edges[1:], side="right")
    swings = np.array([0.5 * np.ptp(v[low:high]) for low, high in zip(first, last)])
    return edges, swings


def growth_time(t, v, final, share=0.9):
    """Start of the first cycle whose half peak-to-peak reaches share of the final swing."""
    t, v = _check(t, v)
    if not final > 0:
        raise MeasurementError("final swing must be positive")
    edges, swings = cycle_swings(t, v)
    reached = np.nonzero(swings >= share * final)[0]
    if reached.size == 0:
        raise MeasurementError("the oscillation never reaches its final swing")
    return float(edges[reached[0]])


def power_dbm(peak_differential, load_ohm):
    """Sine power of a differential peak amplitude into a load, in dBm."""
    if not (peak_differential > 0 and load_ohm > 0 and math.isfinite(peak_differential)):
        raise MeasurementError("amplitude and load must be positive")
    return 10.0 * math.log10(peak_differential ** 2 / (2.0 * load_ohm) / 1e-3)


def worst(values, sense):
    """The worst of several figures: the largest for sense "max", the smallest for "min", and
    the one furthest from zero, with its sign, for "abs"."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no figures, or figures that are not finite")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    if sense == "abs":
        return max(values, key=abs)
    raise MeasurementError(f"sense must be max, min or abs, not {sense!r}")
