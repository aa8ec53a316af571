"""lo_top bench: start-up from a supply ramp on seeded noise, buffer lock, divider, pad and counter.

Two ngspice runs in one folder. The first finds the noise current into the tank at the
full-supply operating point with .noise. The second ramps the supply from 0 with no initial
condition, injects a seeded PWL noise current of that density, and runs the counter RTL through
d_cosim. They can't share one ngspice process, because Icarus's libvvp runs once a process.

The noise run holds the oscillator with its bias and the loads on its tank, but not the divider
chain behind the clock inputs, whose dynamic nodes leave the whole circuit's operating point
unsolved at ff_cold. The stimulus ramps ibias from 0, so the noise run feeds it as DC.
"""
import os
import re
import sys

import numpy as np

from benches import ngspice
from benches.lo_top_post import figures, report
from benches.oscillator import circuit
from benches.ngspice import SimulationError
from measure.waveform import MeasurementError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOISE_STEP = 20e-12
NOISE_SPAN = 40e-9
STOP = 370e-9

# At this step the VCO reads about 0.2% slow (halved to 6 ps, f_vco_ghz rose 3.9 MHz at tt). No row
# rests on f_vco_ghz or f_div_mhz, and every check compares frequencies from this one run. The
# enable step is measured in band_edges, whose time points are all one step.
MAX_STEP = "12p"


def common(header, netlist):
    cells = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in ("lo_rf", "lo_div64", "lo_top"))
    return (f".include {header}\n.include {netlist}\n{cells}\n"
            f".include {ROOT}/benches/lo_top_stimulus.sp\n")


def noise_deck(header, netlist):
    # code 3 and the buffer off, as the transient has them while the VCO starts
    body = circuit("{vdd/2}", ["{vdd}", "{vdd}", "0"], "0", kick=False)
    return (f"* lo_top noise at the full-supply operating point\n.include {header}\n.include {netlist}\n"
            f".include {ROOT}/cells/lo_rf.spice\n{body}\n"
            "inoise vco_p vco_n dc 0 ac 1\n"
            ".control\nop\nnoise v(vco_p, vco_n) inoise lin 3 2.3g 2.5g\n"
            "setplot noise1\nlet density = mean(inoise_spectrum)\necho \"noise_density = $&density\"\n.endc\n.end\n")


def noise_pwl(density, seed, start=0.0, span=NOISE_SPAN, step=NOISE_STEP):
    """Gaussian samples from start over span, whose low-frequency density matches density (A per root Hz)."""
    sigma = density / np.sqrt(2 * step)
    samples = np.random.default_rng(seed).normal(0.0, sigma, int(round(span / step)))
    times = start + np.arange(samples.size) * step
    points = (["0 0"] if start > 0 else []) + [f"{time:.5e} {value:.5e}" for time, value in zip(times, samples)]
    points.append(f"{start + span:.5e} 0")
    return "\n+ ".join(points)


def noise_density(folder, header, netlist):
    """Noise current density into the tank at the full-supply operating point, A per root Hz."""
    found = re.findall(r"^noise_density = (\S+)$", ngspice.run(folder, "noise", noise_deck(header, netlist)), re.M)
    if len(found) != 1:
        raise MeasurementError("the noise run printed no density")
    density = float(found[0])
    if not (np.isfinite(density) and density > 0):
        raise MeasurementError(f"noise density {density} is not positive")
    return density


def transient_deck(header, netlist, density, seed):
    vvp = os.path.join(ROOT, "build", "cosim", "lo_fcount_cosim.vvp")
    return f"""* lo_top transient from a supply ramp
{common(header, netlist)}
vsup vdd 0 pwl(0 0 20n {{vdd}})

* seeded start-up noise into the tank
inoise xlo.vco_p xlo.vco_n pwl(
+ {noise_pwl(density, seed)})

* counter inputs with real edges through a source impedance
vref ref_src 0 pulse(0 {{vdd}} 3n 0.5n 0.5n 9.5n 20n)
rref ref_src ref_clk 50
cref ref_clk 0 0.2p
vrst rst_src 0 pwl(0 0 40n 0 40.5n {{vdd}})
rrst rst_src rst_n 50
crst rst_n 0 0.2p
vstart start_src 0 pwl(0 0 90n 0 90.5n {{vdd}} 150n {{vdd}} 150.5n 0)
rstart start_src cnt_start 50
cstart cnt_start 0 0.2p
rgate1 gate_sel1 0 50
rgate0 gate_sel0 0 50

* counter RTL through d_cosim, with bridge delays and edges set
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p input_load=1f
.model counter d_cosim simulation="ivlng" sim_args=["{vvp}"]
aadc [ref_clk rst_n cnt_start gate_sel1 gate_sel0 div_out]
+ [d_ref d_rst d_start d_gate1 d_gate0 d_div] to_digital
acount [d_ref d_rst d_start d_gate1 d_gate0 d_div]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 q_done] counter
adac [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 q_done]
+ [a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 count_done] to_analog
bcount count_value 0 v = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5) + 64*v(a6)
+ + 128*v(a7) + 256*v(a8) + 512*v(a9) + 1024*v(a10) + 2048*v(a11) + 4096*v(a12) + 8192*v(a13)
+ + 16384*v(a14) + 32768*v(a15)

.control
save v(xlo.vco_p) v(xlo.vco_n) v(lo_p) v(lo_n) v(buf_en) v(xlo.ready) v(div_out) v(tpad) i(vsup) v(vdd) v(count_value) v(count_done)
tran 10p {STOP:.4g} 0 {MAX_STEP}
set wr_vecnames
set wr_singlescale
wrdata lo_top.txt v(xlo.vco_p) v(xlo.vco_n) v(lo_p) v(lo_n) v(buf_en) v(xlo.ready) v(div_out) v(tpad) i(vsup) v(vdd) v(count_value) v(count_done)
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    ngspice.prepare(folder)
    try:
        density = noise_density(folder, header, netlist)
        log = ngspice.run(folder, "transient", transient_deck(header, netlist, density, seed))
        if "already run" in log or "mismatched XSPICE/co-simulator" in log:
            raise MeasurementError("the counter RTL did not run under d_cosim")
        result, checks, errors = figures(read_wrdata(os.path.join(folder, "lo_top.txt")))
    except (SimulationError, MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"lo_top: {error}", file=sys.stderr)
        return 1
    print(f"noise_current_pa = {density * 1e12:.4g}")
    report(result, checks, errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
