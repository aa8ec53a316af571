"""Device terminals from a SPICE netlist, and the largest voltage across any two of them."""
import itertools
import re

import numpy as np

from measure.waveform import MeasurementError

# nodes of each element letter that has a fixed count
FIXED_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "m": 4, "q": 3}
GROUNDS = ("0", "gnd")

# drain, gate, source, bulk
MOS_TERMINALS = 4
GATE, BULK = 1, 3

# poly resistors (r1 r2 body) and MIMs (top bottom), whose body is the substrate
PASSIVE = re.compile(r"res_\w+_po|cap_mim")
MIM = re.compile(r"cap_mim")


def terminal_pairs(model, count):
    """Index pairs of terminals whose voltage a device's rating bounds.

    Every pair counts, except a MOSFET's gate to bulk: an inverter on the supply sees the
    whole supply there at every corner, and in inversion the channel, not the bulk, faces
    the gate, so the rating is read between gate and channel ends instead. A poly resistor or
    a MIM stresses no oxide end to end, so only each terminal to its body (the last terminal)
    counts.
    """
    if PASSIVE.search(model):
        return [(index, count - 1) for index in range(count - 1)]
    pairs = list(itertools.combinations(range(count), 2))
    if re.search(r"[np]fet", model) and count == MOS_TERMINALS:
        pairs.remove((GATE, BULK))
    return pairs


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(tokens):
    name = tokens[0]
    letter = name[0]
    fields = [token for token in tokens[1:] if "=" not in token]
    if letter == "x":
        if len(fields) < 2:
            raise MeasurementError(f"instance {name} has no nodes")
        return name, fields[:-1], fields[-1]
    if letter in FIXED_NODES:
        count = FIXED_NODES[letter]
        if len(fields) < count:
            raise MeasurementError(f"element {name} has {len(fields)} fields, {count} nodes needed")
        return name, fields[:count], fields[count] if len(fields) > count else ""
    raise MeasurementError(f"element {name}: unknown kind {letter!r}")


def parse(text):
    """Subcircuits {name: (ports, elements)} and the top-level elements of a netlist.

    An element is (name, nodes, model). Dot lines other than .subckt and .ends, and control
    blocks, are passed over.
    """
    subcircuits = {}
    top = []
    current = None
    control = False
    # param={expression with spaces} would split into several tokens
    for line in logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        line = re.sub(r"\{[^}]*\}", "{}", line)
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".control":
            control = True
            continue
        if keyword == ".endc":
            control = False
            continue
        if control:
            continue
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f".subckt {tokens[1]} inside {current}")
            if len(tokens) < 2:
                raise MeasurementError(".subckt without a name")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token]
            subcircuits[current] = (ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
            continue
        if keyword.startswith("."):
            continue
        element = _element(tokens)
        (subcircuits[current][1] if current is not None else top).append(element)
    if current is not None:
        raise MeasurementError(f".subckt {current} is never closed")
    return subcircuits, top


def devices(subcircuits, cell):
    """Every leaf element of a cell as (name, nodes, model), with the nodes in the cell's own names.

    Instances of subcircuits defined in the netlist are opened, and their inner nodes named
    instance.node; instances of models outside it (the kit's devices) are leaves.
    """
    if cell not in subcircuits:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    ports, elements = subcircuits[cell]
    result = []
    for name, nodes, model in elements:
        if name.startswith("x") and model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(nodes):
                raise MeasurementError(f"{name}: {len(nodes)} nodes for {len(inner_ports)} ports of {model}")
            mapping = dict(zip(inner_ports, nodes))
            for inner_name, inner_nodes, inner_model in devices(subcircuits, model):
                result.append((f"{name}.{inner_name}",
                               [mapping.get(node, node if node in GROUNDS else f"{name}.{node}")
                                for node in inner_nodes], inner_model))
        else:
            result.append((name, list(nodes), model))
    if not result:
        raise MeasurementError(f"subcircuit {cell} holds no devices")
    return result


def components(subcircuits, cell):
    """The devices of a cell without its plain capacitors, which an extraction adds as wiring.

    A MIM gets the substrate (ground) as a last terminal, its body.
    """
    result = [(name, nodes + ["0"] if MIM.search(model) else nodes, model)
              for name, nodes, model in devices(subcircuits, cell) if not name.split(".")[-1].startswith("c")]
    if not result:
        raise MeasurementError(f"subcircuit {cell} holds nothing but capacitors")
    return result


def block_of(subcircuits, cell, device, blocks, skip=()):
    """The first cell of blocks that a device's instance path passes through, from cell down.

    A device inside a cell of skip, whose elements carry no rating, gives None.
    """
    for instance in device.split(".")[:-1]:
        found = [element for element in subcircuits[cell][1] if element[0] == instance]
        if len(found) != 1:
            raise MeasurementError(f"instance {instance} of {device} not found once in {cell}")
        cell = found[0][2]
        if cell in skip:
            return None
        if cell in blocks:
            return cell
    if cell in blocks:
        return cell
    raise MeasurementError(f"{device} lies in no block of {', '.join(blocks)}")


def flat_names(subcircuits, top, path):
    """Simulator names of every node of the cell reached by a path of instance names.

    A port takes the name of the net it connects to, an inner node the path and its own name
    (xrf.xcore.bank_mid), and ground is 0.
    """
    if not path:
        raise MeasurementError("an empty instance path")
    elements = top
    mapping = {}
    prefix = ""
    cell = None
    for instance in path:
        found = [element for element in elements if element[0] == instance]
        if len(found) != 1:
            raise MeasurementError(f"instance {prefix}{instance} not found once")
        _, nodes, cell = found[0]
        if cell not in subcircuits:
            raise MeasurementError(f"{prefix}{instance} is an instance of {cell}, which is not defined")
        ports, elements = subcircuits[cell]
        if len(ports) != len(nodes):
            raise MeasurementError(f"{prefix}{instance}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        outer = {port: _resolve(mapping, node, prefix) for port, node in zip(ports, nodes)}
        mapping = outer
        prefix += instance + "."

    def name(node):
        return _resolve(mapping, node, prefix)

    return cell, name


def _resolve(mapping, node, prefix):
    if node in GROUNDS:
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node


def largest_voltage(terminals, waves, start, stop):
    """Largest voltage between two terminals of any device within [start, stop].

    terminals is a list of (device, [node names], model) with simulator names, the pairs
    those of terminal_pairs, waves a dict of
    arrays with "time" and v(NODE) for every node other than ground. Returns the voltage, the
    device and its two terminal indices.
    """
    time = np.asarray(waves.get("time", []), dtype=float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {start:g} and {stop:g} s")
    lookup = {key.lower(): value for key, value in waves.items()}

    def voltage(node):
        if node == "0":
            return np.zeros(np.count_nonzero(inside))
        key = f"v({node.lower()})"
        if key not in lookup:
            raise MeasurementError(f"no waveform for node {node}")
        values = np.asarray(lookup[key], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"waveform of node {node} is not usable")
        return values[inside]

    if not terminals:
        raise MeasurementError("no devices")
    best = None
    for device, nodes, model in terminals:
        if len(nodes) < 2:
            raise MeasurementError(f"device {device} has fewer than two terminals")
        values = [voltage(node) for node in nodes]
        for first, second in terminal_pairs(model, len(nodes)):
            across = float(np.max(np.abs(values[first] - values[second])))
            if best is None or across > best[0]:
                best = (across, device, first, second)
    return best
