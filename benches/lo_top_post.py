"""Figures of the lo_top bench from its waveforms."""
import numpy as np

from measure.waveform import MeasurementError, amplitude, crossings, frequency, growth_time, line_power

# bench timing (benches/lo_top.py and benches/lo_top_stimulus.sp), windows from the internal enable
BEFORE_ENABLE = (-30e-9, -2e-9)
LOCKED = (40e-9, 120e-9)
POWER_WINDOW = (40e-9, 90e-9)
MATCH_START = 40e-9
COUNT_READ = 365e-9
PAD_WINDOW = (200e-9, 365e-9)
GATE = 4 * 20e-9
LOAD_OHM = 100.0
MATCH_CYCLES = 200


def internal_enable(t, data, supply):
    """The buffer's internal enable: the later of buf_en and ready, each rising once."""
    edges = []
    for name in ("v(buf_en)", "v(xlo.ready)"):
        rising = crossings(t, data[name], supply / 2, "rise")
        if rising.size != 1:
            raise MeasurementError(f"{name} rises {rising.size} times")
        edges.append(float(rising[0]))
    return max(edges)


def figures(data):
    """Figures and the checks behind works; a figure that can't be measured is left out."""
    t = data["time"]
    vco = data["v(xlo.vco_p)"] - data["v(xlo.vco_n)"]
    out = data["v(lo_p)"] - data["v(lo_n)"]
    vdd = data["v(vdd)"]
    supply = float(vdd[-1])
    result, checks, errors = {}, {}, []
    enable = internal_enable(t, data, supply)
    result["enable_ns"] = enable * 1e9

    def window(span):
        return enable + span[0], enable + span[1]

    def attempt(step):
        try:
            step()
        except MeasurementError as error:
            errors.append(f"{step.__name__}: {error}")

    def vco_swing():
        swing_before = amplitude(t, vco, *window(BEFORE_ENABLE))
        result["startup_ns"] = growth_time(t, vco, swing_before) * 1e9
        swing = amplitude(t, vco, *window(LOCKED))
        result["vco_amplitude_v"] = swing
        checks["vco swings 0.3 V"] = swing >= 0.3
        first, last = window(LOCKED)
        inside = (t >= first) & (t <= last)
        result["trough_v"] = float(min(data["v(xlo.vco_p)"][inside].min(),
                                       data["v(xlo.vco_n)"][inside].min()))

    def vco_frequency():
        first, last = window(LOCKED)
        result["f_vco_ghz"] = frequency(t, vco, first, stop=last) * 1e-9

    def buffer_match():
        start = enable + MATCH_START
        f_out = frequency(t, out, start, MATCH_CYCLES)
        f_ref = frequency(t, vco, start, MATCH_CYCLES)
        result["buffer_error_khz"] = (f_out - f_ref) * 1e-3
        checks["buffer within 100 kHz"] = abs(f_out - f_ref) <= 100e3

    def output_power():
        pout, h2, h3 = line_power(t, out, vco, window(LOCKED)[0], MATCH_CYCLES, LOAD_OHM)
        result.update(pout_dbm=pout, h2_dbc=h2, h3_dbc=h3)
        checks["pout -6 dBm"] = pout >= -6.0

    def supply_power():
        first, last = window(POWER_WINDOW)
        inside = (t >= first) & (t <= last)
        power = -np.trapezoid(data["i(vsup)"][inside] * vdd[inside], t[inside]) / np.ptp(t[inside])
        result["power_mw"] = power * 1e3

    def divider_counter_pad():
        f_div = frequency(t, data["v(div_out)"], enable, None, level=supply / 2)
        f_vco = frequency(t, vco, enable, None)
        result["f_div_mhz"] = f_div * 1e-6
        checks["divide by 64"] = abs(f_div * 64 / f_vco - 1) <= 1e-3
        index = np.searchsorted(t, COUNT_READ)
        if data["v(count_done)"][index] < 0.5:
            raise MeasurementError("the counter raised no done")
        count = float(np.round(data["v(count_value)"][index]))
        result["count"] = count
        checks["count within 1"] = abs(count - f_div * GATE) <= 1
        f_pad = frequency(t, data["v(tpad)"], PAD_WINDOW[0], None, level=supply / 2)
        checks["pad toggles with div_out"] = abs(f_pad / f_div - 1) <= 1e-3

    for step in (vco_swing, vco_frequency, buffer_match, output_power, supply_power, divider_counter_pad):
        attempt(step)
    return result, checks, errors


def report(result, checks, errors):
    """Prints the figures and works, which needs every check met and every step measured."""
    for message in errors:
        print(f"lo_top: not measured, {message}")
    for name, passed in checks.items():
        if not passed:
            print(f"lo_top: not met, {name}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"works = {int(all(checks.values()) and not errors)}")
