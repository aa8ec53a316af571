"""Peak-detector reading at the test pad against the tank amplitude."""
import os
import pathlib
import sys

from measure.detector import detector_reading, error_pct, window_mean
from measure.waveform import MeasurementError, amplitude, read_wrdata, worst

# detector gain, fixed at design and written in lo_pkdet's header
G_PD = 0.86

# reading windows in s, each pd_out reading paired with the pd_ref reading after it
PAIRS = (
    ((145e-9, 155e-9), (180e-9, 185e-9)),
    ((280e-9, 290e-9), (315e-9, 320e-9)),
)
SUPPLIES = ("vrf", "vclock", "vdetector", "vmux")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "peak_detector.txt")
    time = data["time"]
    if time[-1] < PAIRS[-1][1][1]:
        raise MeasurementError(f"the run stops at {time[-1]:g} s, before the last reading")
    tank = data["v(vco_p)"] - data["v(vco_n)"]
    pad = data["v(tpad)"]

    readings = []
    for (out_start, out_stop), (ref_start, ref_stop) in PAIRS:
        pd_out = window_mean(time, pad, out_start, out_stop)
        pd_ref = window_mean(time, pad, ref_start, ref_stop)
        a_read = detector_reading(pd_out, pd_ref, G_PD)
        a_tank = amplitude(time, tank, out_start, ref_stop)
        readings.append((error_pct(a_read, a_tank), a_read, a_tank, pd_out, pd_ref))

    worst_error = worst([reading[0] for reading in readings], "max")
    _, a_read, a_tank, pd_out, pd_ref = next(reading for reading in readings if reading[0] == worst_error)
    print(f"error_pct = {worst_error:.3f}")
    print(f"a_read_v = {a_read:.4f}")
    print(f"a_tank_v = {a_tank:.4f}")
    print(f"g_pd = {G_PD}")
    print(f"pd_out_v = {pd_out:.4f}")
    print(f"pd_ref_v = {pd_ref:.4f}")

    # supply currents while pd_out is read (the pad driver idles)
    start, stop = PAIRS[0][0]
    for supply in SUPPLIES:
        current = -window_mean(time, data[f"i({supply})"], start, stop)
        print(f"i_{supply}_ua = {current * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
