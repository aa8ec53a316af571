"""Device terminals, terminal voltages and frequency settling against known answers."""
import numpy as np
import pytest

from measure.settling import settling_time, window_frequencies
from measure.stress import block_of, components, devices, flat_names, largest_voltage, parse
from measure.waveform import MeasurementError

NETLIST = """* two levels
.subckt inner a b
xm a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw b 0 1f
.ends inner
.subckt cell vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 ad=0.29
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=8
xi mid out inner
xc out mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cell
.subckt wrap vdd vss in out
xcell vdd vss in out cell
.ends wrap
vsup vdd 0 {vdd}
vin in 0 pwl(0 0 1n {vdd})
xtop vdd 0 in q wrap
.control
save v(q)
.endc
.end
"""


def test_parse_reads_ports_and_continuations():
    subcircuits, top = parse(NETLIST)
    assert subcircuits["cell"][0] == ["vdd", "vss", "in", "out"]
    names = [element[0] for element in subcircuits["cell"][1]]
    assert names == ["xn", "xp", "xr", "xi", "xc"]
    assert subcircuits["cell"][1][0][1] == ["out", "in", "vss", "vss"]
    assert [element[0] for element in top] == ["vsup", "vin", "xtop"]


def test_devices_open_inner_instances():
    subcircuits, _ = parse(NETLIST)
    found = {name: (nodes, model) for name, nodes, model in devices(subcircuits, "cell")}
    assert found["xp"] == (["out", "in", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8")
    assert found["xr"] == (["vdd", "mid", "vss"], "sky130_fd_pr__res_high_po")
    assert found["xi.xm"] == (["mid", "out", "0", "0"], "sky130_fd_pr__nfet_01v8")
    assert found["xi.cw"][0] == ["out", "0"]


def test_components_leave_out_wiring_capacitors():
    subcircuits, _ = parse(NETLIST)
    found = {name: nodes for name, nodes, _ in components(subcircuits, "cell")}
    assert list(found) == ["xn", "xp", "xr", "xi.xm", "xc"]
    # a MIM's body is the substrate
    assert found["xc"] == ["out", "mid", "0"]
    only_wiring, _ = parse(".subckt wires a b\ncw a b 1f\n.ends wires\n")
    with pytest.raises(MeasurementError):
        components(only_wiring, "wires")


def test_flat_names_follow_ports_and_path():
    subcircuits, top = parse(NETLIST)
    cell, name = flat_names(subcircuits, top, ["xtop", "xcell"])
    assert cell == "cell"
    assert name("vdd") == "vdd"
    assert name("vss") == "0"
    assert name("out") == "q"
    assert name("mid") == "xtop.xcell.mid"


def test_bad_netlists_fail():
    with pytest.raises(MeasurementError):
        parse(".subckt open a b\nr1 a b 1k\n")
    with pytest.raises(MeasurementError):
        parse(".ends\n")
    with pytest.raises(MeasurementError):
        parse("z1 a b 1\n")
    subcircuits, top = parse(NETLIST)
    with pytest.raises(MeasurementError):
        devices(subcircuits, "missing")
    with pytest.raises(MeasurementError):
        flat_names(subcircuits, top, ["xtop", "xnone"])


def _waves(pairs):
    time = np.linspace(0, 10e-9, 401)
    waves = {"time": time}
    for node, values in pairs.items():
        waves[f"v({node})"] = values(time)
    return waves


def test_largest_voltage_known_and_either_order():
    # a at 1.0 V with a 0.5 V sine, b at 0.2 V: 1.3 V across a and b, 1.5 V from a to ground
    def a(t):
        return 1.0 + 0.5 * np.sin(2 * np.pi * 1e9 * t)

    def b(t):
        return 0.2 + 0 * t

    waves = _waves({"a": a, "b": b})
    first = [("x1", ["a", "b"], "r"), ("x2", ["a", "0"], "c")]
    value, device, _, _ = largest_voltage(first, waves, 0, 10e-9)
    assert value == pytest.approx(1.5, abs=1e-3)
    assert device == "x2"
    value, device, _, _ = largest_voltage(first[::-1], waves, 0, 10e-9)
    assert value == pytest.approx(1.5, abs=1e-3)
    assert device == "x2"
    # negative swing counts by its size
    waves["v(b)"] = -waves["v(a)"]
    value, device, _, _ = largest_voltage(first, waves, 0, 10e-9)
    assert value == pytest.approx(3.0, abs=2e-3)
    assert device == "x1"


def test_mos_gate_to_bulk_left_out():
    # gate at 2 V, bulk at 0, channel ends at 1 V: 1 V counts, the 2 V gate to bulk does not
    waves = _waves({"g": lambda t: 2.0 + 0 * t, "d": lambda t: 1.0 + 0 * t})
    mos = [("xm", ["d", "g", "d", "0"], "sky130_fd_pr__nfet_01v8")]
    value, _, first, second = largest_voltage(mos, waves, 0, 10e-9)
    assert value == pytest.approx(1.0)
    assert (first, second) in ((0, 1), (1, 2), (0, 3), (2, 3))
    # the same terminals on a varactor count every pair
    value, _, first, second = largest_voltage([("xv", ["g", "d", "0"], "sky130_fd_pr__cap_var_lvt")],
                                              waves, 0, 10e-9)
    assert value == pytest.approx(2.0)
    assert (first, second) == (0, 2)


def test_largest_voltage_window():
    waves = _waves({"a": lambda t: np.where(t < 5e-9, 2.5, 1.0)})
    value, _, _, _ = largest_voltage([("x1", ["a", "0"], "c")], waves, 6e-9, 10e-9)
    assert value == pytest.approx(1.0)


def test_largest_voltage_missing_input_fails():
    waves = _waves({"a": lambda t: t})
    with pytest.raises(MeasurementError):
        largest_voltage([("x1", ["a", "b"], "r")], waves, 0, 10e-9)
    with pytest.raises(MeasurementError):
        largest_voltage([("x1", ["a", "0"], "r")], waves, 20e-9, 30e-9)
    with pytest.raises(MeasurementError):
        largest_voltage([], waves, 0, 10e-9)
    waves["v(a)"][3] = np.nan
    with pytest.raises(MeasurementError):
        largest_voltage([("x1", ["a", "0"], "r")], waves, 0, 10e-9)


def _settling_signal(first, final, tau, step, stop, points=64):
    # frequency first until step, then an exponential approach to final
    t = np.arange(0, stop, 1 / (max(first, final) * points))
    after = np.clip(t - step, 0, None)
    phase = first * np.minimum(t, step) + final * after + (first - final) * tau * (1 - np.exp(-after / tau))
    return t, np.sin(2 * np.pi * phase)


def test_window_frequencies_known():
    t = np.arange(0, 20e-9, 1 / (2e9 * 64))
    ends, values = window_frequencies(t, np.sin(2 * np.pi * 2e9 * t), 1.2e-9, 8)
    assert values == pytest.approx(2e9, rel=1e-5)
    assert ends[0] == pytest.approx(1.5e-9 + 4e-9, abs=1e-12)


def test_settling_time_known_both_directions():
    # 200 MHz step, 20 ns time constant: within 1 MHz after 20 ns * ln 200 = 106 ns
    for first, final in ((2.3e9, 2.5e9), (2.5e9, 2.3e9)):
        t, v = _settling_signal(first, final, 20e-9, 10e-9, 200e-9)
        settle, settled = settling_time(t, v, 10e-9, 1e6, 20e-9)
        assert settled == pytest.approx(final, abs=0.1e6)
        assert settle == pytest.approx(106e-9, abs=4e-9)
    t, v = _settling_signal(2.3e9, 2.5e9, 10e-9, 10e-9, 200e-9)
    settle, _ = settling_time(t, v, 10e-9, 1e6, 20e-9)
    assert settle == pytest.approx(53e-9, abs=4e-9)


def test_settling_time_drift_fails():
    # settled after the step, then a 1 MHz drift over the last 20 ns
    t = np.arange(0, 200e-9, 1 / (2.5e9 * 64))
    drift = 1e6 / 20e-9
    phase = 2.5e9 * t + 0.5 * drift * np.clip(t - 180e-9, 0, None) ** 2
    with pytest.raises(MeasurementError):
        settling_time(t, np.sin(2 * np.pi * phase), 10e-9, 1e6, 20e-9)
    steady = np.sin(2 * np.pi * 2.5e9 * t)
    assert settling_time(t, steady, 10e-9, 1e6, 20e-9)[0] == 0.0


def test_settling_time_unsettled_or_bad_fails():
    t, v = _settling_signal(2.3e9, 2.5e9, 50e-9, 10e-9, 200e-9)
    with pytest.raises(MeasurementError):
        settling_time(t, v, 10e-9, 1e6, 20e-9)
    with pytest.raises(MeasurementError):
        settling_time(t, v, 190e-9, 1e6, 20e-9)
    with pytest.raises(MeasurementError):
        settling_time(t, v, 10e-9, 0, 20e-9)
    with pytest.raises(MeasurementError):
        settling_time(t, np.zeros_like(t), 10e-9, 1e6, 20e-9)


def test_passives_count_only_terminal_to_body():
    # 1.9 V end to end, at most 1.2 V from either end to the body
    waves = _waves({"a": lambda t: 1.2 + 0 * t, "b": lambda t: -0.7 + 0 * t})
    for model in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"):
        value, _, first, second = largest_voltage([("xr", ["a", "b", "0"], model)], waves, 0, 10e-9)
        assert value == pytest.approx(1.2)
        assert (first, second) == (0, 2)
        value, _, first, second = largest_voltage([("xr", ["b", "a", "0"], model)], waves, 0, 10e-9)
        assert value == pytest.approx(1.2)
        assert (first, second) == (1, 2)


def test_block_of_takes_the_first_listed_cell():
    subcircuits, _ = parse(NETLIST)
    assert block_of(subcircuits, "wrap", "xcell.xi.xm", ("cell", "inner")) == "cell"
    assert block_of(subcircuits, "wrap", "xcell.xi.xm", ("inner",)) == "inner"
    assert block_of(subcircuits, "wrap", "xcell.xi.xm", ("other",), skip=("inner",)) is None
    with pytest.raises(MeasurementError):
        block_of(subcircuits, "wrap", "xcell.xi.xm", ("other",))
    with pytest.raises(MeasurementError):
        block_of(subcircuits, "wrap", "xcell.xmissing.xm", ("inner",))
