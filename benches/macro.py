"""The whole macro (lo_top) with its bias source, controls and loads, as a bench body."""

# cells that the decks include themselves, above the listed leaf cells
LEVELS = ("lo_rf", "lo_div64", "lo_top")
LEAF_CELLS = ("lo_core", "lo_tank", "lo_bias", "lo_clkin", "lo_tspc2", "lo_pkdet", "lo_testmux")
PATH = ["xlo"]


def circuit(vctrl, codes, buf_en, lo_en="{vdd}", tsel=("0", "0"), supply="{vdd}", reference="100u", kick=True):
    """Deck lines of lo_top; every control is a source value, as a number or an expression.

    ibias comes from a PMOS mirror whose output sits on the macro's own supply, so its current
    collapses when the pin opens and counts in i(vsup). reference is the current into the
    mirror's diode, which is on a supply of its own.
    """
    lines = [
        f"vsup vdd 0 {supply}",
        "vref_supply ref_supply 0 {vdd}",
        f"iref ref_diode 0 {reference}",
        "xref_diode ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74",
        "xref_out ibias ref_diode vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74",
        f"vctrl vctrl_src 0 {vctrl}",
        "rctrl vctrl_src vctrl 10",
    ]
    for bit, code in enumerate(codes):
        lines += [f"vcode{bit} code{bit}_src 0 {code}", f"rcode{bit} code{bit}_src code{bit} 1k"]
    for name, value in (("buf_en", buf_en), ("lo_en", lo_en), ("tsel0", tsel[0]), ("tsel1", tsel[1])):
        lines += [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 100"]
    lines += [
        "xlo vdd 0 ibias lo_en vctrl code0 code1 code2 buf_en tsel0 tsel1 lo_p lo_n div_out tpad lo_top",
        "",
        "* mixer input, test pad and the counter's input",
        "rload lo_p lo_n 100",
        "cload lo_p lo_n 0.3p",
        "cpad tpad 0 5p",
        "rpad tpad 0 1meg",
        "cdiv div_out 0 5f",
    ]
    if kick:
        lines += ["", "* start kick, 0.2 mA for 0.3 ns", "ikick xlo.vco_p xlo.vco_n pulse(0 200u 0.1n 50p 50p 0.3n 1)"]
    return "\n".join(lines)
