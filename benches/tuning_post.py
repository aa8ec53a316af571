"""Band edges and code overlap of the tuning bench."""
import os
import pathlib
import sys

from measure.waveform import MeasurementError, frequency, read_wrdata

# bench timing (benches/tuning.sp): the kick at 0.1 ns, settled by 8 ns at the slowest code
SETTLED = 10e-9
CODES = range(8)


def band(folder):
    """Frequency at each code, (vctrl low, vctrl high), in Hz."""
    result = {}
    for code in CODES:
        bits = f"{code:03b}"
        ends = []
        for end in (0, 1):
            data = read_wrdata(folder / f"tuning_{bits}_{end}.txt")
            ends.append(frequency(data["time"], data["v(vco_p)"] - data["v(vco_n)"], start=SETTLED))
        result[code] = tuple(ends)
    return result


def figures(result):
    # frequency falls with vctrl and with code, so vctrl low is a code's top
    for code, (top, bottom) in result.items():
        if not top > bottom:
            raise MeasurementError(f"code {code}: {top / 1e9:.4f} GHz at vctrl low is not above "
                                   f"{bottom / 1e9:.4f} GHz at vctrl high")
    low = min(bottom for _, bottom in result.values())
    high = max(top for top, _ in result.values())
    overlap = min(result[code + 1][0] - result[code][1] for code in CODES if code + 1 in result)
    return {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9, "overlap_mhz": overlap / 1e6}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = band(folder)
        values = figures(result)
    except MeasurementError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for code, (top, bottom) in result.items():
        print(f"code {code}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
