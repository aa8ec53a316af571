"""Tank and varactor figures for the VCO model: admittance fit, charge-law fit, level and errors."""
import math
import re

import numpy as np

from measure.waveform import MeasurementError, _check, crossings


def impedance_arrays(frequency_hz, impedance, least):
    """Frequency and impedance as equal 1-D arrays of at least least points, checked."""
    f = np.asarray(frequency_hz, dtype=float)
    z = np.asarray(impedance, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < least:
        raise MeasurementError(f"frequency and impedance must be equal 1-D arrays of {least} points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z)) and np.all(f > 0) and np.all(z != 0)):
        raise MeasurementError("frequencies must be positive and impedances finite and non-zero")
    return f, z


def tank_fit(frequency_hz, impedance, iterations=30):
    """Differential L, series R, parallel C and parallel G of a tank from its impedance.

    The admittance is taken as Y = G + jwC + 1 / (R + jwL). A lossless fit of Im(Y) to wC - 1/(wL)
    and a fit of Re(Y) to G + R/(wL)^2 start a Gauss-Newton fit of all four to the complex Y.
    Returns a dict with ind, res, cap, cond and the worst misfit of Y relative to its largest value.
    """
    f, z = impedance_arrays(frequency_hz, impedance, 4)
    omega = 2 * np.pi * f
    y = 1 / z
    # start
    centre = float(np.mean(omega))
    (cap, inverse), *_ = np.linalg.lstsq(np.stack([omega / centre, -centre / omega], axis=1), y.imag, rcond=None)
    cap, inverse = cap / centre, inverse * centre
    if not (cap > 0 and inverse > 0):
        raise MeasurementError("the impedance is not that of a parallel LC tank")
    ind = 1 / inverse
    (cond, res), *_ = np.linalg.lstsq(np.stack([np.ones_like(omega), (centre / omega) ** 2], axis=1), y.real,
                                      rcond=None)
    res *= (centre * ind) ** 2
    res = max(res, 1e-3 * float(np.min(omega)) * ind)
    values = np.array([ind, res, cap, cond])
    scale = np.abs(values) + np.array([0, 0, 0, 1e-6])
    for _ in range(iterations):
        ind, res, cap, cond = values
        branch = 1 / (res + 1j * omega * ind)
        residual = cond + 1j * omega * cap + branch - y
        jacobian = np.stack([-1j * omega * branch ** 2, -branch ** 2, 1j * omega, np.ones_like(y)], axis=1) * scale
        matrix = np.concatenate([jacobian.real, jacobian.imag])
        step = np.linalg.lstsq(matrix, -np.concatenate([residual.real, residual.imag]), rcond=None)[0] * scale
        values = values + step
        if np.all(np.abs(step) <= 1e-10 * scale):
            break
    ind, res, cap, cond = values
    if not (ind > 0 and res > 0 and cap > 0):
        raise MeasurementError(f"the fit gives L = {ind:.3g} H, R = {res:.3g} ohm and C = {cap:.3g} F")
    fitted = cond + 1j * omega * cap + 1 / (res + 1j * omega * ind)
    misfit = float(np.max(np.abs(fitted - y)) / np.max(np.abs(y)))
    return {"ind": float(ind), "res": float(res), "cap": float(cap), "cond": float(cond), "misfit": misfit}


def tank_capacitance(frequency_hz, impedance, ind, res):
    """Parallel C and G of a tank whose inductive branch, L with series R, is known.

    Y - 1 / (R + jwL) = G + jwC is fitted by least squares. Returns (C, G).
    """
    f, z = impedance_arrays(frequency_hz, impedance, 2)
    if not (ind > 0 and res >= 0):
        raise MeasurementError("L must be positive and R not negative")
    omega = 2 * np.pi * f
    rest = 1 / z - 1 / (res + 1j * omega * ind)
    cap = float(np.sum(omega * rest.imag) / np.sum(omega ** 2))
    cond = float(np.mean(rest.real))
    if not cap > 0:
        raise MeasurementError(f"the fit gives C = {cap:.3g} F")
    return cap, cond


def common_mode(frequency_hz, positive, negative, centre, ind, res, current=0.5):
    """Node and centre-tap admittances of a centre-tapped tank driven in common mode.

    current (A) flows into each tank node; positive, negative and centre are the complex node
    voltages. Each inductor half, L/2 with series R/2, carries its node's voltage less the
    centre tap's. Returns (C, G) of one node to ground and (C, G) of the centre tap, each the
    mean over the frequency points.
    """
    f = np.asarray(frequency_hz, dtype=float)
    nodes = [np.asarray(values, dtype=complex) for values in (positive, negative, centre)]
    if not (f.ndim == 1 and f.size >= 1 and all(values.shape == f.shape for values in nodes)):
        raise MeasurementError("frequency and voltages must be equal 1-D arrays")
    if not (np.all(f > 0) and all(np.all(np.isfinite(values)) and np.all(values != 0) for values in nodes)):
        raise MeasurementError("frequencies must be positive and voltages finite and non-zero")
    if not (ind > 0 and res >= 0 and current > 0):
        raise MeasurementError("L and the drive must be positive and R not negative")
    omega = 2 * np.pi * f
    positive, negative, centre = nodes
    half = 0.5 * res + 0.5j * omega * ind
    to_centre = [(node - centre) / half for node in (positive, negative)]
    side = 0.5 * sum((current - flow) / node for flow, node in zip(to_centre, (positive, negative)))
    tap = sum(to_centre) / centre
    return (float(np.mean(side.imag / omega)), float(np.mean(side.real)),
            float(np.mean(tap.imag / omega)), float(np.mean(tap.real)))


def capacitance_law(v, cmin, cstep, vstep, vwidth):
    """C(v) = cmin + cstep (1 + tanh((v - vstep) / vwidth)) / 2."""
    return cmin + 0.5 * cstep * (1 + np.tanh((np.asarray(v, dtype=float) - vstep) / vwidth))


def charge_law(v, cmin, cstep, vstep, vwidth):
    """Integral of capacitance_law from 0 to v, in closed form, as the Verilog-A model has it."""
    v = np.asarray(v, dtype=float)

    def log_cosh(x):
        x = np.abs(x)
        return x + np.log1p(np.exp(-2 * x)) - math.log(2)

    return cmin * v + 0.5 * cstep * (v + vwidth * (log_cosh((v - vstep) / vwidth) - log_cosh(-vstep / vwidth)))


def charge_law_fit(v, c, widths=None, steps=None):
    """cmin, cstep, vstep and vwidth of capacitance_law fitted to a C-V curve by least squares.

    vstep and vwidth are searched on a grid and refined once on a finer one; cmin and cstep are
    linear and solved at each grid point. Returns a dict with the four and the rms misfit in F.
    """
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.ndim != 1 or v.shape != c.shape or v.size < 8:
        raise MeasurementError("voltage and capacitance must be equal 1-D arrays of eight points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(c))) or np.any(np.diff(v) <= 0):
        raise MeasurementError("C-V points must be finite, with voltage rising")
    if not np.all(c > 0):
        raise MeasurementError("capacitances must be positive")
    span = v[-1] - v[0]
    if steps is None:
        steps = np.linspace(v[0], v[-1], 121)
    if widths is None:
        widths = np.geomspace(span / 200, span, 80)

    def search(step_grid, width_grid):
        best = None
        for width in width_grid:
            shapes = 0.5 * (1 + np.tanh((v[None, :] - step_grid[:, None]) / width))
            for index, shape in enumerate(shapes):
                matrix = np.stack([np.ones_like(v), shape], axis=1)
                (cmin, cstep), *_ = np.linalg.lstsq(matrix, c, rcond=None)
                error = float(np.sqrt(np.mean((matrix @ [cmin, cstep] - c) ** 2)))
                if best is None or error < best[0]:
                    best = (error, cmin, cstep, step_grid[index], width)
        return best

    coarse = search(np.asarray(steps, dtype=float), np.asarray(widths, dtype=float))
    step_pitch = (v[-1] - v[0]) / 120
    fine_steps = coarse[3] + np.linspace(-step_pitch, step_pitch, 41)
    fine_widths = coarse[4] * np.geomspace(0.9, 1.1, 41)
    error, cmin, cstep, vstep, vwidth = search(fine_steps, fine_widths)
    if not (cmin > 0 and cstep > 0):
        raise MeasurementError(f"the fit gives cmin = {cmin:.3g} F and cstep = {cstep:.3g} F")
    return {"cmin": float(cmin), "cstep": float(cstep), "vstep": float(vstep), "vwidth": float(vwidth),
            "rms": error}


def ramp(x, width):
    """2 width ln(1 + exp(x / 2 width)), a smooth max(x, 0)."""
    x = np.asarray(x, dtype=float)
    return 0.5 * (x + np.abs(x)) + 2 * width * np.log1p(np.exp(-np.abs(x) / (2 * width)))


def pair_law(gate, drain, kp, vt, vs, alpha, lambda_, theta):
    """Drain current of one pair device, as the Verilog-A model has it."""
    gate = np.asarray(gate, dtype=float)
    drain = np.asarray(drain, dtype=float)
    forward = ramp(gate - vt, vs)
    reverse = ramp(gate - vt - alpha * drain, vs)
    return kp * (forward ** 2 - reverse ** 2) * (1 + lambda_ * drain) / (1 + theta * forward)


PAIR_START = (0.05, 0.6, 0.04, 1.0, 0.2, 1.0)
PAIR_NAMES = ("kp", "vt", "vs", "alpha", "lambda", "theta")


def _least_squares(residual, start, positive, iterations):
    """Damped Gauss-Newton on residual(values), keeping the values at the indices positive > 0."""
    values = np.array(start, dtype=float)

    def finite(trial):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            error = residual(trial)
        return error if np.all(np.isfinite(error)) else None

    error = finite(values)
    if error is None:
        raise MeasurementError("the starting point of the fit is not finite")
    for _ in range(iterations):
        columns = []
        for index in range(values.size):
            delta = np.zeros_like(values)
            delta[index] = 1e-6 * max(abs(values[index]), 1e-3)
            shifted = finite(values + delta)
            if shifted is None:
                raise MeasurementError("the fit left the region where its law is finite")
            columns.append((shifted - error) / delta[index])
        step = np.linalg.lstsq(np.stack(columns, axis=1), -error, rcond=None)[0]
        share = 1.0
        while share > 1e-4:
            trial = values + share * step
            if all(trial[index] > 0 for index in positive):
                trial_error = finite(trial)
                if trial_error is not None and np.sum(trial_error ** 2) < np.sum(error ** 2):
                    break
            share /= 2
        else:
            break
        values = trial
        error = trial_error
    return values, float(np.sqrt(np.mean(error ** 2)))


def pair_law_fit(gate, drain, current, start=PAIR_START, iterations=80):
    """Parameters of pair_law fitted to a device's drain current by damped Gauss-Newton.

    gate, drain and current are equal 1-D arrays of bias points. Returns a dict of the six
    parameters and the rms misfit in A.
    """
    gate, drain, current = (np.asarray(values, dtype=float) for values in (gate, drain, current))
    if not (gate.ndim == 1 and gate.shape == drain.shape == current.shape and gate.size >= 12):
        raise MeasurementError("gate, drain and current must be equal 1-D arrays of twelve points or more")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(drain)) and np.all(np.isfinite(current))):
        raise MeasurementError("bias points and currents must be finite")
    if not np.max(current) > 0:
        raise MeasurementError("the device carries no current")
    values, rms = _least_squares(lambda trial: pair_law(gate, drain, *trial) - current, start, (0, 2, 3),
                                 iterations)
    if rms > 0.1 * np.max(np.abs(current)):
        raise MeasurementError(f"the pair law does not fit the device: rms misfit {rms:.3g} A")
    result = dict(zip(PAIR_NAMES, (float(value) for value in values)))
    result["rms"] = rms
    return result


SERIES_NAMES = ("rlow", "rhigh", "rpeak", "vpeak", "wpeak")


def series_law(v, rlow, rhigh, rpeak, vpeak, wpeak, vstep, vwidth):
    """Series resistance of a varactor: rlow below its C-V step, rhigh above it, with a peak.

    R(v) = rlow + (rhigh - rlow) (1 + tanh((v - vstep) / vwidth)) / 2 + rpeak / cosh^2((v - vpeak) / wpeak),
    with the step where the C-V law has it.
    """
    v = np.asarray(v, dtype=float)
    step = 0.5 * (1 + np.tanh((v - vstep) / vwidth))
    return rlow + (rhigh - rlow) * step + rpeak / np.cosh(np.clip((v - vpeak) / wpeak, -300, 300)) ** 2


def series_law_fit(v, r, vstep, vwidth, iterations=100):
    """rlow, rhigh, rpeak, vpeak and wpeak of series_law fitted to a varactor's series resistance."""
    v = np.asarray(v, dtype=float)
    r = np.asarray(r, dtype=float)
    if v.ndim != 1 or v.shape != r.shape or v.size < 8:
        raise MeasurementError("voltage and resistance must be equal 1-D arrays of eight points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(r)) and np.all(r > 0)) or np.any(np.diff(v) <= 0):
        raise MeasurementError("resistances must be finite and positive, with voltage rising")
    peak = int(np.argmax(r))
    start = (r[0], r[-1], max(r[peak] - 0.5 * (r[0] + r[-1]), 1e-3 * r[peak]), v[peak], 0.2)
    values, rms = _least_squares(lambda trial: series_law(v, *trial, vstep, vwidth) - r, start, (0, 1, 4),
                                 iterations)
    if rms > 0.1 * np.max(r):
        raise MeasurementError(f"the series law does not fit the varactor: rms misfit {rms:.3g} ohm")
    result = dict(zip(SERIES_NAMES, (float(value) for value in values)))
    result["rms"] = rms
    return result


def cycle_mean(t, v, reference, start, stop, level=0.0):
    """Time average of v over the whole cycles of reference between start and stop.

    The average is the trapezoidal integral between the first and last rising crossings of
    reference, so the simulator's uneven time points weigh as the time they cover.
    """
    t, v = _check(t, v)
    edges = crossings(t, reference, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasurementError(f"fewer than two cycles between {start:g} and {stop:g} s")
    first, last = edges[0], edges[-1]
    inside = (t > first) & (t < last)
    times = np.concatenate(([first], t[inside], [last]))
    values = np.concatenate(([np.interp(first, t, v)], v[inside], [np.interp(last, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (last - first))


def phasor(t, v, start, stop, frequency_hz):
    """Complex amplitude of v at frequency_hz over start to stop, which must span whole cycles.

    v(t) = Re(P exp(j w t)) for a sine of complex amplitude P. The samples are joined by straight
    lines and each segment is integrated exactly, so uneven time points need no resampling.
    """
    t, v = _check(t, v)
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasurementError("frequency must be positive")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    cycles = (stop - start) * frequency_hz
    if abs(cycles - round(cycles)) > 1e-4 or round(cycles) < 1:
        raise MeasurementError(f"the window spans {cycles:.4f} cycles, not a whole number")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise MeasurementError("fewer than eight points a cycle")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    step = np.diff(times)
    slope = np.diff(values) / step
    omega = 2 * np.pi * frequency_hz
    turn = np.exp(-1j * omega * step)
    flat = (1 - turn) / (1j * omega)
    ramp = -step * turn / (1j * omega) + (1 - turn) / (1j * omega) ** 2
    total = np.sum(np.exp(-1j * omega * times[:-1]) * (values[:-1] * flat + slope * ramp))
    return complex(2 * total / (stop - start))


def sine_capacitance(v, c, bias, peak, points=720):
    """Fundamental capacitance of a C-V curve driven by bias + peak cos(wt), from the table.

    The current C(v) dv/dt is taken at its fundamental and divided by jw times the drive.
    Returns C in the unit of c.
    """
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    if v.ndim != 1 or v.shape != c.shape or v.size < 2 or np.any(np.diff(v) <= 0):
        raise MeasurementError("the C-V table must have rising voltages")
    if not (peak > 0 and v[0] <= bias - peak and bias + peak <= v[-1]):
        raise MeasurementError(f"a swing of {peak:g} V about {bias:g} V leaves the C-V table")
    angle = np.linspace(0, 2 * np.pi, points, endpoint=False)
    # C(v) dv/dt = -peak w sin(wt) C(v); its sine part over -peak w gives C
    return float(np.mean(np.interp(bias + peak * np.cos(angle), v, c) * 2 * np.sin(angle) ** 2))


def worst_error(model, reference):
    """Index and value, in percent, of the largest |model - reference| / reference."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.ndim != 1 or model.shape != reference.shape or model.size == 0:
        raise MeasurementError("model and reference must be equal 1-D arrays, not empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference)) and np.all(reference > 0)):
        raise MeasurementError("frequencies must be finite and the reference positive")
    errors = np.abs(model - reference) / reference * 100
    index = int(np.argmax(errors))
    return index, float(errors[index])


def steep_points(centre, low, high, count, pitch):
    """count points pitch apart around centre, moved as a whole to lie within low and high."""
    if not (count >= 2 and pitch > 0 and high - low >= (count - 1) * pitch):
        raise MeasurementError("the points do not fit in the range")
    if not math.isfinite(centre):
        raise MeasurementError("the centre is not finite")
    first = centre - 0.5 * (count - 1) * pitch
    first = min(max(first, low), high - (count - 1) * pitch)
    return [first + index * pitch for index in range(count)]


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text, names):
    """Values that ngspice printed as "name = value", for each of names; a missing one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{name} printed {len(found)} times, once expected")
        values[name] = float(found[0])
    return values
