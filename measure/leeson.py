"""Leeson estimate of oscillator phase noise."""
import math

from measure.waveform import MeasurementError

BOLTZMANN = 1.380649e-23


def phase_noise_dbc(f0, offset, q_loaded, noise_factor, amplitude, r_parallel, flicker_corner,
                    temperature_k):
    """L(offset) = 10 log10[(2 F k T / P_s)(1 + (f0 / (2 Q_L offset))^2)(1 + f_c / offset)].

    P_s = V^2 / (2 R_p), with V the tank's peak differential amplitude. This is the 2kT form,
    6 dB more pessimistic than Leeson's F k T / (2 P_s).
    """
    values = (f0, offset, q_loaded, noise_factor, amplitude, r_parallel, temperature_k)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError("frequency, offset, Q, F, amplitude, R_p and temperature must be positive")
    if noise_factor < 1:
        raise MeasurementError(f"noise factor {noise_factor} is below 1")
    if not (math.isfinite(flicker_corner) and flicker_corner >= 0):
        raise MeasurementError("flicker corner must be zero or positive")
    signal_power = amplitude ** 2 / (2.0 * r_parallel)
    floor = 2.0 * noise_factor * BOLTZMANN * temperature_k / signal_power
    shaping = 1.0 + (f0 / (2.0 * q_loaded * offset)) ** 2
    flicker = 1.0 + flicker_corner / offset
    return 10.0 * math.log10(floor * shaping * flicker)
