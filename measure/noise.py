"""Reading ngspice ASCII raw files, noise factor and flicker corner from .noise runs."""
import math

import numpy as np

from measure.waveform import MeasurementError, read_lines


def read_raw(path):
    """Vectors of the first plot of an ASCII raw file (real values; complex ones keep their real part)."""
    lines = read_lines(path)
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: not an ASCII raw file") from error
    names = [line.split()[1] for line in lines[index + 1:index + 1 + count]]
    values = lines[index + 2 + count:]
    if len(names) != count or not lines[index + 1 + count].startswith("Values:"):
        raise MeasurementError(f"{path}: variable list is cut short")
    numbers = []
    for line in values:
        fields = line.split()
        if not fields:
            continue
        # the first line of each point starts with the point's index
        field = fields[-1]
        try:
            numbers.append(float(field.split(",")[0]))
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
    if len(numbers) != count * points or points < 1:
        raise MeasurementError(f"{path}: {len(numbers)} values for {count} variables and {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


def device_powers(vectors):
    """Output noise power of each device, from the per-device density totals of a .noise summary."""
    powers = {}
    for name, value in vectors.items():
        if name.startswith("onoise.") and name.rsplit(".", 1)[-1] not in PARTS:
            powers[name[len("onoise."):]] = np.asarray(value, dtype=float) ** 2
        elif (name.startswith("onoise_") and name != "onoise_spectrum"
              and not name.endswith(("_1overf", "_thermal"))):
            powers[name[len("onoise_"):]] = np.asarray(value, dtype=float) ** 2
    if not powers:
        raise MeasurementError("no per-device noise in the run (was the summary count given?)")
    return powers


def noise_factor(vectors, reference, covered, reference_share):
    """All noise into the tank over the tank-loss noise alone.

    The reference devices (the inductor's resistors) make reference_share of the tank's loss,
    taken from the tank's impedance. The kit's varactor has a noiseless series resistance, so the
    tank-loss noise is the reference noise over reference_share. The covered devices (the
    reference and the bank switches) are tank loss and are counted in it, not added to it.
    """
    if not 0 < reference_share <= 1:
        raise MeasurementError(f"reference share {reference_share} must lie in (0, 1]")
    powers = device_powers(vectors)
    loss = sum(power for name, power in powers.items() if any(part in name for part in reference))
    inside = sum(power for name, power in powers.items() if any(part in name for part in (*reference, *covered)))
    if isinstance(loss, int) or np.any(loss <= 0):
        raise MeasurementError(f"no noise from the reference devices {reference}")
    full_loss = loss / reference_share
    added = sum(powers.values()) - inside
    return float(np.max((added + full_loss) / full_loss))


def flicker_and_white(vectors, sources):
    """Flicker and white output densities of the devices whose names hold one of sources.

    Every device of the run must have its total, and the totals must make up the output density,
    so that a summary cut short can't drop a device. A transistor's or kit resistor's 1/f part is
    its flicker; a plain resistor has a thermal part only.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasurementError("no onoise_spectrum in the run")
    powers = device_powers(vectors)
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    if not np.allclose(sum(powers.values()), total, rtol=1e-3, atol=0.0):
        raise MeasurementError("the device totals do not make up the output density")
    chosen = [name for name in powers if any(source in name for source in sources)]
    if not chosen:
        raise MeasurementError(f"no device of {', '.join(sources)} in the run")
    flicker = np.zeros_like(total)
    white = np.zeros_like(total)
    for name in chosen:
        parts = [key for key in (f"onoise.{name}.1overf", f"onoise_{name}_1overf") if key in vectors]
        if parts:
            part = np.asarray(vectors[parts[0]], dtype=float) ** 2
        elif f"onoise_{name}_thermal" in vectors:
            part = np.zeros_like(total)
        else:
            raise MeasurementError(f"{name} has no flicker or thermal part")
        flicker += part
        white += powers[name] - part
    if np.any(white <= 0):
        raise MeasurementError("flicker parts exceed the devices' output density")
    return np.sqrt(flicker), np.sqrt(white)


def flicker_corner(frequency, flicker, thermal):
    """Frequency where a device's 1/f noise density equals its white density (log-log interpolation)."""
    frequency, flicker, thermal = (np.asarray(array, dtype=float) for array in (frequency, flicker, thermal))
    if frequency.ndim != 1 or frequency.size < 2 or flicker.shape != frequency.shape or thermal.shape != frequency.shape:
        raise MeasurementError("frequency, flicker and thermal must be equal 1-D arrays of two points or more")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(flicker <= 0) or np.any(thermal <= 0):
        raise MeasurementError("frequencies and densities must be positive, frequencies increasing")
    ratio = np.log(flicker / thermal)
    above = ratio > 0
    if not above[0] or above[-1]:
        raise MeasurementError(f"no flicker corner between {frequency[0]:g} and {frequency[-1]:g} Hz")
    index = int(np.nonzero(above[:-1] & ~above[1:])[0][0])
    log_f = np.log(frequency[index:index + 2])
    share = ratio[index] / (ratio[index] - ratio[index + 1])
    return float(math.exp(log_f[0] + share * (log_f[1] - log_f[0])))
