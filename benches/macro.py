"""The whole macro (lo_top), or its oscillator with the tank's loads, with bias source, controls and loads."""
import pathlib

# cells that the decks include themselves, above the listed leaf cells
LEVELS = ("lo_rf", "lo_div64", "lo_top")
LEAF_CELLS = ("lo_core", "lo_tank", "lo_bias", "lo_clkin", "lo_tspc2", "lo_pkdet", "lo_testmux")
OSCILLATOR_CELLS = ("lo_core", "lo_tank", "lo_bias", "lo_clkin", "lo_pkdet")

# the operating point from the logic's running state (benches/running_state.sp), for the decks
# that start from one with lo_en high and ibias present
NODESET = [f".include {pathlib.Path(__file__).resolve().parent / 'running_state.sp'}"]

# bias, oscillator and buffer, and the loads on the tank
OSCILLATOR = [
    "xbias vdd 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias",
    "xrf vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf",
    "",
    "* tank loads",
    "xclkin vdd 0 lo_en_b vco_p clk clock_supply lo_clkin",
    "xclkin_dummy vdd 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin",
    "xpkdet vdd 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet",
]

LOADS = [
    "",
    "* mixer input",
    "rload lo_p lo_n 100",
    "cload lo_p lo_n 0.3p",
]


def sources(vctrl, codes, controls, supply="{vdd}", reference="100u"):
    """Supply, bias source and controls; every value is a source value, a number or an expression.

    ibias comes from a PMOS mirror whose output sits on the macro's own supply, so its current
    collapses when the pin opens and counts in i(vsup). reference is the current into the
    mirror's diode, which is on a supply of its own. Each control drives its pin through 100 ohm.
    """
    lines = [
        f"vsup vdd 0 {supply}",
        "vref_supply ref_supply 0 {vdd}",
        f"iref ref_diode 0 {reference}",
        "xref_diode ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=1 w=20 nf=4 "
        "ad=2.9 as=4.35 pd=1.16 ps=11.74",
        "xref_out ibias ref_diode vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74",
        f"vctrl vctrl_src 0 {vctrl}",
        "rctrl vctrl_src vctrl 10",
    ]
    for bit, code in enumerate(codes):
        lines += [f"vcode{bit} code{bit}_src 0 {code}", f"rcode{bit} code{bit}_src code{bit} 1k"]
    for name, value in controls.items():
        lines += [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 100"]
    return lines


def kick(tank, delay):
    return ["", "* start kick, 0.2 mA for 0.3 ns", f"ikick {tank[0]} {tank[1]} pulse(0 200u {delay:g} 50p 50p 0.3n 1)"]


def circuit(vctrl, codes, buf_en, lo_en="{vdd}", tsel=("0", "0"), supply="{vdd}", reference="100u", start=0.1e-9):
    """Deck lines of lo_top with the mixer input, the test pad and the counter's input.

    start is the time of the kick that starts the VCO, or None for no kick.
    """
    controls = {"buf_en": buf_en, "lo_en": lo_en, "tsel0": tsel[0], "tsel1": tsel[1]}
    lines = sources(vctrl, codes, controls, supply, reference) + [
        "xlo vdd 0 ibias lo_en vctrl code0 code1 code2 buf_en tsel0 tsel1 lo_p lo_n div_out tpad lo_top",
    ] + LOADS + ["cpad tpad 0 5p", "rpad tpad 0 1meg", "cdiv div_out 0 5f"]
    if start is not None:
        lines += kick(("xlo.vco_p", "xlo.vco_n"), start)
    return "\n".join(lines)


def oscillator(vctrl, codes, buf_en, lo_en="{vdd}", reference="100u", start=0.1e-9, running=True):
    """Deck lines of the bias, the oscillator and buffer, and the loads on the tank, without the divider.

    running starts the operating point from the logic's running state (NODESET).
    """
    lines = (NODESET if running else []) + sources(vctrl, codes, {"buf_en": buf_en, "lo_en": lo_en},
                                                    reference=reference) + OSCILLATOR + LOADS
    if start is not None:
        lines += kick(("vco_p", "vco_n"), start)
    return "\n".join(lines)
