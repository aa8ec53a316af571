"""Device voltages of lo_core at code 0, and the VCO settling after the bank bits turn off."""

import os
import pathlib
import sys

import numpy

from benches import ngspice
from benches.oscillator import circuit
from benches.ngspice import SimulationError
from measure.settling import settling_time
from measure.stress import components, flat_names, largest_voltage, parse
from measure.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent

LEAF_CELLS = ("lo_core", "lo_tank", "lo_bias", "lo_clkin", "lo_pkdet")
CORE_PATH = ["xrf", "xcore"]
BANK_NODES = [f"bank_{side}{bit}" for bit in range(3) for side in "pn"]

# code 0 runs: settled after 10 ns (tuning bench)
STATIC_STOP = 20e-9
STATIC_START = 10e-9

# code step from 7 to 0, every bit turning off with its nodes at 0 V, buffer off
STEP = 12e-9
EDGE = 100e-12
STEP_STOP = 152e-9
FINAL = 20e-9
TOLERANCE = 1e6
BUDGET = 100e-9

MAX_STEP = "4p"


def core_terminals(netlist, netlist_source, body):
    """lo_core's devices with every terminal in simulator names, from the simulated netlist."""
    rf = (ROOT / "cells" / "lo_rf.spice").read_text()
    subcircuits, top = parse("\n".join([netlist_source, rf, body]))
    cell, name = flat_names(subcircuits, top, CORE_PATH)
    if cell != "lo_core":
        raise MeasurementError(f"{'.'.join(CORE_PATH)} is {cell}, not lo_core")
    return [(device, [name(node) for node in nodes], model) for device, nodes, model in components(subcircuits, cell)]


def simulate(folder, name, body, saves, stop, netlist):
    return ngspice.transient(folder, "bank_bias", name, netlist, body, saves, stop, MAX_STEP)


def static_runs(folder, netlist, source, vdd):
    """Largest device voltage at code 0, at each end of the vctrl range."""
    results = []
    for end, vctrl in (("low", 0.2), ("high", vdd - 0.2)):
        body = circuit(f"{vctrl:.4f}", ["0", "0", "0"], "{vdd}")
        terminals = core_terminals(netlist, source, body)
        nodes = sorted({node for _, nodes, _ in terminals for node in nodes if node != "0"})
        waves = simulate(folder, f"code0_{end}", body, [f"v({node})" for node in nodes], STATIC_STOP, netlist)
        value, device, first, second = largest_voltage(terminals, waves, STATIC_START, STATIC_STOP)
        nodes = {name: nodes for name, nodes, _ in terminals}[device]
        # gate to bulk of every MOSFET, printed beside the row's figure
        gates = [(name, [nodes[1], nodes[3]], "gate_bulk") for name, nodes, model in terminals
                 if "fet" in model]
        gate_bulk = largest_voltage(gates, waves, STATIC_START, STATIC_STOP)[0]
        # every transistor with a terminal on a bank node, printed beside the row's figure
        bank = [entry for entry in terminals if "fet" in entry[2]
                and any(node.split(".")[-1] in BANK_NODES for node in entry[1])]
        bank_value = largest_voltage(bank, waves, STATIC_START, STATIC_STOP)[0]
        results.append((value, end, vctrl, device, nodes[first], nodes[second], gate_bulk, bank_value))
    return results


def step_run(folder, netlist):
    """Code 7 to 0 while running: settling time and each bank node's minimum after the step."""
    off = f"pwl(0 {{vdd}} {STEP:g} {{vdd}} {STEP + EDGE:g} 0)"
    # The buffer is off, as it is while a coarse search runs: code 0 at vctrl 0.2 V lies above the
    # band, where an enabled buffer runs free and its beat pulls the VCO by about 0.1 MHz.
    body = circuit("0.2", [off, off, off], "0")
    saves = ["v(vco_p)", "v(vco_n)"] + [f"v(xrf.{node})" for node in BANK_NODES]
    waves = simulate(folder, "step", body, saves, STEP_STOP, netlist)
    time = waves["time"]
    settle, settled = settling_time(time, waves["v(vco_p)"] - waves["v(vco_n)"], STEP, TOLERANCE, FINAL)
    after = time >= STEP
    minima = {node: float(numpy.min(waves[f"v(xrf.{node})"][after])) for node in BANK_NODES}
    return settle, settled, minima


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        netlist, source = ngspice.signoff_netlist(LEAF_CELLS)
        static = static_runs(folder, netlist, source, vdd)
        settle, settled, minima = step_run(folder, netlist)
    except (MeasurementError, SimulationError) as error:
        print(f"bank_bias: {error}", file=sys.stderr)
        return 1

    for value, end, vctrl, device, first, second, _, _ in static:
        print(f"code 0, vctrl {vctrl:.2f} V: {value:.4f} V across {device}, between {first} and {second}")
    print(f"step from code 7 to 0 at vctrl 0.2 V: {settled / 1e9:.4f} GHz after "
          f"{settle * 1e9:.1f} ns (budget {BUDGET * 1e9:.0f} ns)")
    print(f"max_device_v = {max(row[0] for row in static):.4f}")
    for value, end, *_ in static:
        print(f"device_v_vctrl_{end} = {value:.4f}")
    print(f"gate_bulk_v = {max(row[6] for row in static):.4f}")
    print(f"bank_device_v = {max(row[7] for row in static):.4f}")
    print(f"step_settle_ns = {settle * 1e9:.2f}")
    for node, value in minima.items():
        print(f"{node}_min_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
