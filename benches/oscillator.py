"""The VCO with its bias, buffer and the loads on its tank, as a bench body."""

from benches.macro import LOADS, NODESET, OSCILLATOR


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
    lines += [f"ven en_src 0 {enable}", "ren en_src buf_en 100", "rlo_en vdd lo_en 100"] + OSCILLATOR + LOADS
    if kick:
        lines += ["", "* start kick, 0.2 mA for 0.3 ns", "ikick vco_p vco_n pulse(0 200u 0.1n 50p 50p 0.3n 1)"]
    return "\n".join(lines)
