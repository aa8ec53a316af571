"""Merges the parallel fingers of an extracted netlist back into one instance each.

Magic writes every finger and every varactor unit as its own device. Fingers of one transistor
(same model, gate, bulk, length and drain-source pair, in either order) become one instance with
their widths, junction areas and perimeters summed and nf counted. Varactor units on the same
nets and of the same size become one instance with m counted. Capacitors, resistors and every
other line pass through unchanged. Given the schematic, each merged instance takes the name of
the schematic device on the same nets, so that probes and noise contributors keep their names,
and so does a resistor that is alone on its nets in both netlists.

    python3 -m layout.merge EXTRACTED MERGED [SCHEMATIC]
"""
import re
import sys

from measure import stress
from measure.waveform import MeasurementError

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
VARACTOR = re.compile(r"sky130_fd_pr__cap_var_\w+$")
PASSIVE = re.compile(r"sky130_fd_pr__(res|cap_mim)_\w+$")
# Magic writes the width into a poly resistor's model name, the schematic gives it as w
RESISTOR = re.compile(r"sky130_fd_pr__(res_\w+?)(?:_\d+p\d+)?$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg]?)$", re.IGNORECASE)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, and the suffix."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * SCALE[suffix], suffix


def spell(number, suffix):
    return f"{number / SCALE[suffix]:.6g}{suffix}"


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blanks dropped, in lower case."""
    try:
        return stress.logical_lines(text)
    except MeasurementError as error:
        raise MergeError(str(error)) from error


def device(line):
    """Name, nets, model and parameters of an X line; parameters keep their text."""
    words = line.split()
    nets = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise MergeError(f"garbled parameter {word!r} in: {line}")
            parameters[key] = text
        elif parameters:
            raise MergeError(f"net after a parameter in: {line}")
        else:
            nets.append(word)
    if not nets:
        raise MergeError(f"no nets in: {line}")
    model = nets.pop()
    return words[0], nets, model, parameters


def merge_transistors(fingers):
    """One instance from fingers that share model, gate, bulk, length and drain-source nets."""
    name, nets, model, first = fingers[0]
    drain, gate, source, bulk = nets
    totals = {key: 0.0 for key in SUMMED}
    suffixes = {}
    count = 0
    for _, finger_nets, _, parameters in fingers:
        swapped = finger_nets[0] != drain
        for key in SUMMED:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
            if own not in parameters:
                raise MergeError(f"{model} finger without {own}")
            number, suffix = value(parameters[own])
            totals[key] += number
            suffixes.setdefault(key, suffix)
        count += int(value(parameters.get("nf", "1"))[0])
    words = [name, drain, gate, source, bulk, model]
    for key, text in first.items():
        if key in SUMMED:
            words.append(f"{key}={spell(totals[key], suffixes[key])}")
        elif key not in ("nf", "m"):
            words.append(f"{key}={text}")
    words.append(f"nf={count}")
    return " ".join(words)


def merge_varactors(units):
    name, nets, model, first = units[0]
    count = sum(int(value(parameters.get("m", "1"))[0]) for _, _, _, parameters in units)
    words = [name, *nets, model] + [f"{key}={text}" for key, text in first.items() if key != "m"]
    words.append(f"m={count}")
    return " ".join(words)


def group_key(nets, model, parameters, line):
    """Devices with equal keys are parallel; None for a passive that passes through."""
    if TRANSISTOR.match(model):
        return ("mos",) + transistor_key(nets, model, parameters)
    if VARACTOR.match(model):
        if len(nets) != 3:
            raise MergeError(f"{model} with {len(nets)} nets")
        return ("var", model, tuple(nets), value(parameters.get("w", "nan"))[0],
                value(parameters.get("l", "nan"))[0])
    if PASSIVE.match(model):
        return None
    raise MergeError(f"unknown device {model} in: {line}")


def resistor_key(nets, model):
    """Key of a resistor by kind, its two ends in either order and its body; None for others."""
    match = RESISTOR.match(model)
    if not match or len(nets) not in (2, 3):
        return None
    return ("res", match.group(1), frozenset(nets[:2]), tuple(nets[2:]))


def schematic_names(text):
    """Group keys of the schematic's devices and their names."""
    names = {}
    shared = set()
    for line in logical_lines(text):
        if line.startswith("x"):
            name, nets, model, parameters = device(line)
            if TRANSISTOR.match(model) or VARACTOR.match(model):
                key = group_key(nets, model, {k: v for k, v in parameters.items() if k != "m"}, line)
                if key in names:
                    raise MergeError(f"{name} and {names[key]} are parallel in the schematic")
                names[key] = name
            elif resistor_key(nets, model):
                key = resistor_key(nets, model)
                if key in names:
                    shared.add(key)
                names[key] = name
    # resistors that share their nets cannot be told apart
    for key in shared:
        del names[key]
    return names


def transistor_key(nets, model, parameters):
    if len(nets) != 4:
        raise MergeError(f"{model} with {len(nets)} nets")
    if "m" in parameters and value(parameters["m"])[0] != 1:
        raise MergeError(f"{model} with m={parameters['m']}: fingers are expected one by one")
    drain, gate, source, bulk = nets
    return (model, gate, bulk, frozenset((drain, source)), value(parameters.get("l", "nan"))[0])


def merge(text, names=None):
    """The merged netlist, with the count of devices before and after."""
    names = names or {}
    out = []
    groups = {}
    order = []
    resistors = {}      # key to the places of its lines in out
    before = 0
    inside = False
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            if inside:
                raise MergeError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if word == ".ends":
            if not inside:
                raise MergeError(".ends with no .subckt")
            for key, places in resistors.items():
                if key in names and len(places) == 1:
                    out[places[0]] = " ".join([names[key]] + out[places[0]].split()[1:])
            resistors.clear()
            for key in order:
                members = groups[key]
                if key in names:
                    members[0] = (names[key],) + members[0][1:]
                out.append(merge_transistors(members) if key[0] == "mos" else merge_varactors(members))
            groups.clear()
            order.clear()
            inside = False
            out.append(line)
            continue
        if word.startswith("x"):
            name, nets, model, parameters = device(line)
            before += 1
            if TRANSISTOR.match(model) and len(set(nets)) == 1:
                continue  # all four terminals on one net, a dummy with no effect
            key = group_key(nets, model, parameters, line)
            if key is None:
                resistors.setdefault(resistor_key(nets, model), []).append(len(out))
                out.append(line)
                continue
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, nets, model, parameters))
            continue
        if word[0] in "cr" and not word.startswith("."):
            words = line.split()
            if len(words) != 4:
                raise MergeError(f"garbled element: {line}")
            value(words[3])
            out.append(line)
            before += 1
            continue
        if word.startswith("."):
            out.append(line)
            continue
        raise MergeError(f"unexpected line: {line}")
    if inside:
        raise MergeError("no .ends")
    after = sum(1 for line in out if line[0] in "xcr")
    return "\n".join(out) + "\n", before, after


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = arguments[:2]
    try:
        names = {}
        if len(arguments) == 3:
            with open(arguments[2]) as handle:
                names = schematic_names(handle.read())
        with open(source) as handle:
            merged, before, after = merge(handle.read(), names)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* {source} with parallel fingers merged by layout/merge.py\n")
        handle.write(merged)
    print(f"merge: {before} elements to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
