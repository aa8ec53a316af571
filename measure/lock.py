"""Lock time of an injection-locked buffer against its reference."""
import numpy as np

from measure.waveform import MeasurementError, crossings, _check


def cycle_phases(t, ref, out, start):
    """Phase of each rising edge of out against the ref cycle that holds it, in radians."""
    ref_edges = crossings(t, ref, 0.0, "rise")
    out_edges = crossings(t, out, 0.0, "rise")
    if ref_edges.size < 2:
        raise MeasurementError("fewer than two reference edges")
    out_edges = out_edges[(out_edges >= start) & (out_edges > ref_edges[0]) & (out_edges < ref_edges[-1])]
    if out_edges.size < 2:
        raise MeasurementError("fewer than two output edges inside the reference's cycles")
    index = np.searchsorted(ref_edges, out_edges, side="right") - 1
    period = ref_edges[index + 1] - ref_edges[index]
    phase = 2.0 * np.pi * (out_edges - ref_edges[index]) / period
    return out_edges, phase


def lock_time(t, ref, out, enable, tolerance_rad, settled_cycles=20, amplitude_share=0.9):
    """Time from enable until out stays in phase with ref and at its final swing.

    The final phase and swing are the means over the last settled_cycles output cycles. Lock is
    the first output edge from which every later edge lies within tolerance_rad of that phase and
    every later cycle swings at least amplitude_share of the final swing.
    """
    t, ref = _check(t, ref)
    t, out = _check(t, out)
    if tolerance_rad <= 0 or not 0 < amplitude_share <= 1:
        raise MeasurementError("tolerance and amplitude share must be positive")
    edges, phase = cycle_phases(t, ref, out, enable)
    if edges.size < 2 * settled_cycles:
        raise MeasurementError(f"{edges.size} output cycles after enable, {2 * settled_cycles} needed")
    final = np.angle(np.mean(np.exp(1j * phase[-settled_cycles:])))
    error = np.abs(np.angle(np.exp(1j * (phase - final))))
    swing = np.array([np.ptp(out[(t >= first) & (t <= last)]) for first, last in zip(edges[:-1], edges[1:])])
    good = (error[:-1] <= tolerance_rad) & (swing >= amplitude_share * np.mean(swing[-settled_cycles:]))
    if not np.all(good[-settled_cycles:]):
        raise MeasurementError("the output does not settle in phase and swing by the end of the run")
    bad = np.nonzero(~good)[0]
    first_locked = 0 if bad.size == 0 else bad[-1] + 1
    return float(edges[first_locked] - enable)
