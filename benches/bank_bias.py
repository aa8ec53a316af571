"""Device voltages of every block over codes, a code step, the buffer enable and a power-down cycle."""

import os
import pathlib
import sys

import numpy

from benches import macro, ngspice
from benches.ngspice import SimulationError
from measure.settling import settling_time
from measure.stress import block_of, components, flat_names, largest_voltage, parse
from measure.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent

BANK_NODES = [f"bank_{side}{bit}" for bit in range(3) for side in "pn"]
TANK = ("v(vco_p)", "v(vco_n)")

# static runs at codes 0 and 7, settled after 10 ns (tuning bench)
STATIC_STOP = 20e-9
STATIC_START = 10e-9

# code step from 7 to 0, every bit turning off with its nodes at 0 V, buffer off
STEP = 12e-9
EDGE = 100e-12
STEP_STOP = 152e-9
FINAL = 20e-9
TOLERANCE = 1e6
BUDGET = 100e-9

# buffer enable while running
ENABLE = 10e-9
ENABLE_STOP = 50e-9

# power-down cycle of the whole macro, divider and test mux included: from power-down, whose
# operating point holds every divider node, lo_en rises at 10 ns; the wake, ready and the
# buffer's lock follow, and lo_en falls again at 200 ns
UP = 10e-9
DOWN = 200e-9
CYCLE_STOP = 240e-9
KICK = 60e-9

MAX_STEP = "4p"
# The cycle runs the divider at lo_top's step; at 12 ps a 2.4 GHz peak is read within 0.4% of its
# swing, which the device-voltage margins hold many times over.
CYCLE_STEP = "12p"


def terminals(source, body):
    """Every device of the blocks in body, with its terminals in simulator names and its block."""
    levels = "\n".join((ROOT / "cells" / f"{level}.spice").read_text() for level in macro.LEVELS)
    subcircuits, top = parse("\n".join([source, levels, body]))
    result = []
    for instance, _, cell in top:
        if cell not in subcircuits or cell not in macro.LEAF_CELLS + macro.LEVELS:
            continue
        _, name = flat_names(subcircuits, top, [instance])
        for device, nodes, model in components(subcircuits, cell):
            # the lumped inductors lie off the macro and carry no rating
            if model == "lo_ind":
                continue
            block = cell if cell in macro.LEAF_CELLS else block_of(subcircuits, cell, device, macro.LEAF_CELLS,
                                                                    skip=("lo_ind",))
            if block is not None:
                result.append((f"{instance}.{device}", [name(node) for node in nodes], model, block))
    if not result:
        raise MeasurementError("no devices of any block")
    return result


def worst_by_block(devices, waves, start, stop):
    """Largest device voltage of each block present within [start, stop]: {block: (volts, device, a, b)}."""
    result = {}
    for block in macro.LEAF_CELLS:
        members = [(device, nodes, model) for device, nodes, model, owner in devices if owner == block]
        if not members:
            continue
        value, device, first, second = largest_voltage(members, waves, start, stop)
        nodes = next(nodes for name, nodes, _ in members if name == device)
        result[block] = (value, device, nodes[first], nodes[second])
    return result


def simulate(folder, name, body, stop, netlist, step=MAX_STEP):
    return ngspice.transient(folder, "bank_bias", name, netlist, body, [], stop, step,
                             levels=macro.LEVELS, raw=True)


def static_runs(folder, netlist, source, vdd):
    """Largest device voltages at codes 0 and 7, at each end of the vctrl range, buffer on."""
    runs = {}
    side_figures = []
    for code in (0, 7):
        bits = ["{vdd}" if (code >> bit) & 1 else "0" for bit in range(3)]
        for end, vctrl in (("low", 0.2), ("high", vdd - 0.2)):
            body = macro.oscillator(f"{vctrl:.4f}", bits, "{vdd}")
            devices = terminals(source, body)
            waves = simulate(folder, f"code{code}_{end}", body, STATIC_STOP, netlist)
            runs[f"code {code}, vctrl {vctrl:.2f} V"] = worst_by_block(devices, waves, STATIC_START, STATIC_STOP)
            # gate to bulk of every MOSFET, and every core transistor on a bank node
            gates = [(name, [nodes[1], nodes[3]], "gate_bulk") for name, nodes, model, _ in devices
                     if "fet" in model]
            bank = [(name, nodes, model) for name, nodes, model, block in devices
                    if block == "lo_core" and "fet" in model
                    and any(node.split(".")[-1] in BANK_NODES for node in nodes)]
            side_figures.append((largest_voltage(gates, waves, STATIC_START, STATIC_STOP)[0],
                                 largest_voltage(bank, waves, STATIC_START, STATIC_STOP)[0]))
    return runs, side_figures


def step_run(folder, netlist, source):
    """Code 7 to 0 while running: settling, each bank node's minimum and the device voltages."""
    off = f"pwl(0 {{vdd}} {STEP:g} {{vdd}} {STEP + EDGE:g} 0)"
    # The buffer is off, as it is while a coarse search runs: code 0 at vctrl 0.2 V lies above the
    # band, where an enabled buffer runs free and its beat pulls the VCO by about 0.1 MHz.
    body = macro.oscillator("0.2", [off, off, off], "0")
    waves = simulate(folder, "step", body, STEP_STOP, netlist)
    time = waves["time"]
    settle, settled = settling_time(time, waves[TANK[0]] - waves[TANK[1]], STEP, TOLERANCE, FINAL)
    after = time >= STEP
    minima = {node: float(numpy.min(waves[f"v(xrf.{node})"][after])) for node in BANK_NODES}
    stress = worst_by_block(terminals(source, body), waves, 0, STEP_STOP)
    return settle, settled, minima, stress


def event_runs(folder, netlist, source):
    """The buffer enable while running, and a power-down cycle with its wake."""
    runs = {}
    enable = f"pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:g} {{vdd}})"
    body = macro.oscillator("0.2", ["0", "0", "0"], enable)
    waves = simulate(folder, "enable", body, ENABLE_STOP, netlist)
    runs["buffer enable"] = worst_by_block(terminals(source, body), waves, 0, ENABLE_STOP)

    cycle = f"pwl(0 0 {UP:g} 0 {UP + EDGE:g} {{vdd}} {DOWN:g} {{vdd}} {DOWN + EDGE:g} 0)"
    body = macro.circuit("0.2", ["0", "0", "0"], "{vdd}", lo_en=cycle, tsel=("{vdd}", "{vdd}"),
                         start=KICK)
    waves = simulate(folder, "cycle", body, CYCLE_STOP, netlist, CYCLE_STEP)
    runs["power-down and wake"] = worst_by_block(terminals(source, body), waves, 0, CYCLE_STOP)
    return runs


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.prepare(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        netlist, source = ngspice.signoff_netlist(macro.LEAF_CELLS)
        runs, side_figures = static_runs(folder, netlist, source, vdd)
        settle, settled, minima, stress = step_run(folder, netlist, source)
        runs["code step 7 to 0"] = stress
        runs.update(event_runs(folder, netlist, source))
    except (MeasurementError, SimulationError) as error:
        print(f"bank_bias: {error}", file=sys.stderr)
        return 1

    worst = {}
    for run, blocks in runs.items():
        value, block = max((entry[0], block) for block, entry in blocks.items())
        _, device, first, second = blocks[block]
        print(f"{run}: {value:.4f} V across {device} in {block}, between {first} and {second}")
        for block, entry in blocks.items():
            if block not in worst or entry[0] > worst[block][0]:
                worst[block] = entry + (run,)
    value, device, first, second, run = max(worst.values())
    block = next(name for name, entry in worst.items() if entry[1] == device and entry[0] == value)
    print(f"worst: {value:.4f} V across {device} in {block}, between {first} and {second}, in {run}")
    print(f"step from code 7 to 0 at vctrl 0.2 V: {settled / 1e9:.4f} GHz after "
          f"{settle * 1e9:.1f} ns (budget {BUDGET * 1e9:.0f} ns)")
    print(f"max_device_v = {value:.4f}")
    for block, (volts, device, first, second, run) in worst.items():
        print(f"{block}: {volts:.4f} V across {device}, between {first} and {second}, in {run}")
    for block, entry in worst.items():
        print(f"device_v_{block} = {entry[0]:.4f}")
    print(f"gate_bulk_v = {max(row[0] for row in side_figures):.4f}")
    print(f"bank_device_v = {max(row[1] for row in side_figures):.4f}")
    print(f"step_settle_ns = {settle * 1e9:.2f}")
    for node, minimum in minima.items():
        print(f"{node}_min_v = {minimum:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
