"""Finger merge of extracted netlists against known answers."""
import pytest

from layout.merge import MergeError, main, merge, schematic_names

EXTRACTED = """* extracted
.subckt cell vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=4 pd=7 as=8 ps=11
+ w=5 l=0.15
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.15
X4 g a vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
X5 g a vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
X6 g b vss sky130_fd_pr__cap_var_lvt w=2 l=0.25
X7 vdd a vss sky130_fd_pr__res_high_po w=0.35 l=57
C0 a vss 12.5f
C1 a b 0.3f
.ends
"""


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def lines(text):
    return [line for line in text.splitlines() if line[:1] in "xc"]


def test_fingers_in_both_orders_merge_with_sums():
    merged, before, after = merge(EXTRACTED)
    devices = lines(merged)
    pair = [line for line in devices if line.startswith("x0 ")]
    assert len(pair) == 1
    assert pair[0].split()[:6] == ["x0", "a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(pair[0])
    # X1 has its drain on vss, so its as and ps belong to net a
    assert float(values["w"]) == 10
    assert float(values["ad"]) == 1 + 8
    assert float(values["as"]) == 2 + 4
    assert float(values["pd"]) == 3 + 11
    assert float(values["ps"]) == 5 + 7
    assert values["nf"] == "2"
    assert values["l"] == "0.15"
    assert (before, after) == (10, 7)


def test_order_of_fingers_does_not_change_the_sums():
    first = "X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=5 w=5 l=0.15"
    second = "X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=4 pd=7 as=8 ps=11 w=5 l=0.15"
    reversed_order = EXTRACTED.replace(first + "\n", "").replace("X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=4 pd=7 as=8 ps=11\n+ w=5 l=0.15",
                                                               second + "\n" + first)
    assert reversed_order.index(second) < reversed_order.index(first)
    pair = [line for line in lines(merge(reversed_order)[0]) if "l=0.15" in line]
    assert len(pair) == 1
    # the first finger now has its drain on vss, so net a is the merged source
    assert pair[0].split()[:5] == ["x1", "vss", "g", "a", "vss"]
    values = parameters(pair[0])
    assert float(values["ad"]) == 4 + 2
    assert float(values["as"]) == 8 + 1
    assert float(values["w"]) == 10


def test_other_length_dummy_varactors_and_capacitors():
    devices = lines(merge(EXTRACTED)[0])
    assert any(line.startswith("x2 ") and "l=0.5" in line for line in devices)
    assert not any(line.startswith("x3 ") for line in devices)
    varactors = [line for line in devices if "cap_var" in line]
    assert sorted(parameters(line)["m"] for line in varactors) == ["1", "2"]
    assert "c0 a vss 12.5f" in devices and "c1 a b 0.3f" in devices
    assert any(line.startswith("x7 ") for line in devices)


@pytest.mark.parametrize("bad", [
    "X9 a g vss vss sky130_fd_pr__nfet_01v8 w= l=0.15",
    "X9 a g vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
    "C9 a vss twelve",
    "X9 a b sky130_fd_pr__unknown w=1",
    "Q9 a b c npn",
])
def test_garbled_line_fails(bad):
    with pytest.raises(MergeError):
        merge(EXTRACTED.replace(".ends", bad + "\n.ends"))


def test_missing_input_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert main([]) == 2


SCHEMATIC = """* schematic
.subckt cell vdd vss a b g
xpair a g vss vss sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15
xlong b g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.50
xvar_a g a vss sky130_fd_pr__cap_var_lvt w=2.0 l=0.25 m=2
.ends
"""


def test_merged_devices_take_schematic_names():
    names = schematic_names(SCHEMATIC)
    devices = lines(merge(EXTRACTED, names)[0])
    # the pair matches with drain and source either way round, and the length as a number
    assert sum(line.startswith("xpair a g vss vss ") for line in devices) == 1
    assert sum(line.startswith("xlong b g vss vss ") for line in devices) == 1
    assert sum(line.startswith("xvar_a g a vss ") for line in devices) == 1
    # no schematic device on these nets, so the extracted name stays
    assert sum(line.startswith("x6 g b vss ") for line in devices) == 1


def test_parallel_schematic_devices_fail():
    doubled = SCHEMATIC.replace(".ends", "xpair2 vss g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(MergeError):
        schematic_names(doubled)


def test_leading_continuation_fails():
    with pytest.raises(MergeError):
        merge("+ w=1\n" + EXTRACTED)


RESISTOR_SCHEMATIC = """* schematic
.subckt cell vdd vss a b
xtop vdd a vss sky130_fd_pr__res_high_po w=0.35 l=57
xleft a b vss sky130_fd_pr__res_high_po w=0.35 l=2
xright b a vss sky130_fd_pr__res_high_po w=0.35 l=3
.ends
"""

RESISTOR_EXTRACTED = """* extracted
.subckt cell vdd vss a b
X1 a vdd vss sky130_fd_pr__res_high_po_0p35 l=57
X2 b vss vss sky130_fd_pr__res_high_po_1p41 l=1
X3 a b vss sky130_fd_pr__res_high_po_0p35 l=2
X4 b a vss sky130_fd_pr__res_high_po_0p35 l=3
.ends
"""


def test_resistor_takes_schematic_name_with_ends_swapped():
    names = schematic_names(RESISTOR_SCHEMATIC)
    devices = lines(merge(RESISTOR_EXTRACTED, names)[0])
    assert "xtop a vdd vss sky130_fd_pr__res_high_po_0p35 l=57" in devices
    # on nets the schematic has no resistor on
    assert "x2 b vss vss sky130_fd_pr__res_high_po_1p41 l=1" in devices
    # two resistors between a and b in the schematic: neither name can be told
    assert sum(line.startswith(("x3 ", "x4 ")) for line in devices) == 2
    assert not any(line.startswith(("xleft", "xright")) for line in devices)


def test_resistor_drawn_twice_keeps_its_names():
    names = schematic_names(RESISTOR_SCHEMATIC)
    doubled = RESISTOR_EXTRACTED.replace(".ends", "X5 vdd a vss sky130_fd_pr__res_high_po_0p35 l=57\n.ends")
    devices = lines(merge(doubled, names)[0])
    assert not any(line.startswith("xtop ") for line in devices)
    assert sum(line.startswith(("x1 a vdd", "x5 vdd a")) for line in devices) == 2
