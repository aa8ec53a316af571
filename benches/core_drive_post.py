"""Fundamental output power of the core_drive bench."""
import os
import pathlib
import sys

from measure.waveform import MeasurementError, line_power, read_wrdata

# bench timing (benches/core_drive.sp): lock within 30 ns of the kick, then 60 whole VCO cycles
SETTLED = 30e-9
CYCLES = 60
LOAD = 100.0


def figures(data):
    tank = data["v(vco_p)"] - data["v(vco_n)"]
    output = data["v(lo_p)"] - data["v(lo_n)"]
    pout, h2, h3 = line_power(data["time"], output, tank, SETTLED, CYCLES, LOAD)
    return {"pout_dbm": pout, "h2_dbc": h2, "h3_dbc": h3}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_wrdata(folder / "core_drive.txt"))
    except MeasurementError as error:
        print(f"core_drive: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
