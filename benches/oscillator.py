"""The VCO with its bias, buffer and the loads on its tank, as a bench body."""

from benches.macro import NODESET


def circuit(vctrl, codes, enable, kick=True):
    """Deck lines of the oscillator; codes and enable are source values, as numbers or expressions."""
    lines = [
        *NODESET,
        "vsup vdd 0 {vdd}",
        "iib vdd ibias 100u",
        "rib ibias 0 1meg",
        f"vctrl vctrl_src 0 {vctrl}",
        "rctrl vctrl_src vctrl 10",
    ]
    for bit, code in enumerate(codes):
        lines += [f"vcode{bit} code{bit}_src 0 {code}", f"rcode{bit} code{bit}_src code{bit} 1k"]
    lines += [
        f"ven en_src 0 {enable}",
        "ren en_src buf_en 100",
        "rlo_en vdd lo_en 100",
        "xbias vdd 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias",
        "xrf vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf",
        "",
        "* tank loads",
        "xclkin vdd 0 lo_en_b vco_p clk clock_supply lo_clkin",
        "xclkin_dummy vdd 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin",
        "xpkdet vdd 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet",
        "",
        "* mixer input",
        "rload lo_p lo_n 100",
        "cload lo_p lo_n 0.3p",
    ]
    if kick:
        lines += ["", "* start kick, 0.2 mA for 0.3 ns", "ikick vco_p vco_n pulse(0 200u 0.1n 50p 50p 0.3n 1)"]
    return "\n".join(lines)
