"""Peak-detector reading at the test pad against the tank amplitude, at codes 0 and 7."""
import os
import pathlib
import sys

from measure.detector import (detector_reading, error_pct, settle_points,
                              signed_error_pct, window_mean)
from measure.waveform import MeasurementError, amplitude, read_wrdata, worst

# detector gain, fixed at design and written in lo_pkdet's header
G_PD = 1.56

# Reading windows in s. Code 0 has two pd_out and pd_ref pairs, one for each select order.
# Code 7 has one pair, and its pd_out window is also read in two halves.
CODE0_PAIRS = (
    ((140e-9, 150e-9), (236e-9, 241e-9)),
    ((331e-9, 341e-9), (427e-9, 432e-9)),
)
CODE7_PAIR = ((545e-9, 555e-9), (641e-9, 646e-9))
SUPPLIES = ("vrf", "vclock", "vdetector", "vmux")


def read_pair(time, pad, tank, pair):
    """Signed error, reading, amplitude and both levels of one pd_out and pd_ref pair."""
    (out_start, out_stop), (ref_start, ref_stop) = pair
    pd_out = window_mean(time, pad, out_start, out_stop)
    pd_ref = window_mean(time, pad, ref_start, ref_stop)
    a_read = detector_reading(pd_out, pd_ref, G_PD)
    a_tank = amplitude(time, tank, out_start, ref_stop, interpolate=True)
    return signed_error_pct(a_read, a_tank), a_read, a_tank, pd_out, pd_ref


def code0(time, pad, tank):
    """Worse of the two select orders, and their agreement."""
    readings = [read_pair(time, pad, tank, pair) for pair in CODE0_PAIRS]
    errors = [abs(reading[0]) for reading in readings]
    worse = readings[errors.index(worst(errors, "max"))]
    return worse, settle_points(readings[0][0], readings[1][0])


def code7(time, pad, tank):
    """The one pair, and the agreement of its pd_out halves."""
    (out_start, out_stop), ref = CODE7_PAIR
    middle = 0.5 * (out_start + out_stop)
    halves = [read_pair(time, pad, tank, ((start, stop), ref))
              for start, stop in ((out_start, middle), (middle, out_stop))]
    return read_pair(time, pad, tank, CODE7_PAIR), settle_points(halves[0][0], halves[1][0])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "peak_detector.txt")
    time = data["time"]
    if time[-1] < CODE7_PAIR[1][1]:
        raise MeasurementError(f"the run stops at {time[-1]:g} s, before the last reading")
    tank = data["v(vco_p)"] - data["v(vco_n)"]
    pad = data["v(tpad)"]

    codes = {0: code0(time, pad, tank), 7: code7(time, pad, tank)}
    errors = {code: abs(reading[0]) for code, (reading, _) in codes.items()}
    print(f"error_pct = {worst(list(errors.values()), 'max'):.3f}")
    print(f"settle_pts = {worst([settle for _, settle in codes.values()], 'max'):.3f}")
    print(f"g_pd = {G_PD}")
    for code, ((signed, a_read, a_tank, pd_out, pd_ref), settle) in codes.items():
        print(f"error_code{code}_pct = {error_pct(a_read, a_tank):.3f}")
        print(f"signed_error_code{code}_pct = {signed:.3f}")
        print(f"settle_code{code}_pts = {settle:.3f}")
        print(f"a_read_code{code}_v = {a_read:.4f}")
        print(f"a_tank_code{code}_v = {a_tank:.4f}")
        print(f"pd_out_code{code}_v = {pd_out:.4f}")
        print(f"pd_ref_code{code}_v = {pd_ref:.4f}")

    # supply currents while pd_out is read at code 0 (the pad driver idles)
    start, stop = CODE0_PAIRS[0][0]
    for supply in SUPPLIES:
        current = -window_mean(time, data[f"i({supply})"], start, stop)
        print(f"i_{supply}_ua = {current * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
