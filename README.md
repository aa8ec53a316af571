# bodkin-lo

bodkin-lo is a 2.4 GHz local-oscillator macro for a low-power radio transceiver on SKY130, built
from the kit's 1.8 V devices. An NMOS cross-coupled LC VCO with a PMOS tail, MOS varactors and a
3-bit MIM bank sets the frequency. Its tank drives the small injection pair of an injection-locked
buffer, whose own cross-coupled pair, tail and tank deliver at least -6 dBm into the 100 ohm
differential input of the mixer and PA driver. A clock input and a TSPC divide-by-64, a peak
detector, a test mux and a SystemVerilog frequency counter let a production tester check the
oscillator through one pad. A power-down input, lo_en, turns every block off, and once the supply
is up the macro starts whatever order ibias and lo_en arrive in.

```
 ibias, lo_en ─► lo_bias ─ pbias_vco, pbias_buf, nbias, lo_en_b, ready     buf_en
 vctrl, code[2:0] ─► lo_core: VCO pair, tail, varactors, bank switches,
                              buffer pair, tail and injection pair
          lo_tank (MIM bank, fixed and shunt MIMs), L_vco and L_buf (lumped, Q = 8)
              │ vco_p, vco_n                       │ lo_p, lo_n ─► 100 ohm ∥ 0.3 pF
   ┌──────────┼────────────────┐
 lo_clkin (x2)           lo_pkdet ─ pd_out, pd_ref ─┐
   │                                                │
 lo_div64 (6 x lo_tspc2) ─ div_out ─► lo_testmux ◄──┘ ◄─ tsel[1:0] ─► tpad
                              └─────► lo_fcount (RTL) ◄─ ref_clk, rst_n, cnt_start, gate_sel
                                          └─► count[15:0], cnt_done
```

## Status

| Block | Schematic | Drawn | DRC | LVS | Extracted |
|---|---|---|---|---|---|
| lo_core | yes | yes, by layout/lo_core.py | KLayout's deck clean; Magic's licon.16 on every varactor, a fault of its rules (pending) | pass | yes, with parallel fingers merged |
| lo_tank | yes | no | | | |
| lo_bias | yes | no | | | |
| lo_clkin | yes | no | | | |
| lo_tspc2, lo_div64 | yes | no | | | |
| lo_pkdet | yes | no | | | |
| lo_testmux | yes | no | | | |
| lo_fcount (RTL) | Icarus bench and reset test | routed by the stock OpenROAD flow (counter_flow) | no routing or antenna violation | | |

lo_core is the one block drawn and extracted, and every bench simulates its extracted netlist. The other blocks are judged on their schematics, with estimated wire loads.

## Power-down and start-up

With lo_en low a transmission gate opens the ibias pin, so the bias source's current stops, the
tails' gates are held at vdd and nbias at vss, the bank dividers, the clock inputs and the divider
lose their supply through headers with their nodes clamped low, and the test decoder is held at 00.
Once the supply is up, ibias and lo_en may arrive in any order, and lo_bias raises bias_on with the
later of the two. bias_on starts the pbias_vco filter's bypass and an 80 ns timer whose end, ready,
ends the bypass. The buffer's internal enable is buf_en and lo_en and ready, so the buffer never
runs free while the VCO starts. The power_down and wake benches measure the current in power-down
and the wake from lo_en or from a late ibias.

A supply that arrives last and ramps more slowly than the ready timer fails the wake figure. The
sense then fires partway up the ramp, ready ends the bypass before the tail's bias has settled, and
the VCO reaches its amplitude only as the pbias_vco filter settles, microseconds later.

## Results

The table is spec/table.md of the sign-off run `signoff run signoff/bodkin_lo.toml` that `.ci/run`
made on a clean clone of revision c3a5112. lo_core is simulated from its extracted netlist with its
parallel fingers merged, and the other blocks from their schematics. signoff's table says "met on
the schematic" for such rows, since not every block is drawn; here the status column says
"extracted core" instead. The phase noise is a Leeson estimate. The model row compares the
Verilog-A tank model with the transistor VCO on the extracted core at codes 0 and 7, around the
steepest part of each curve, and the counter's rows come from the stock OpenROAD flow at its slow
and fast corners.

Every row met before is met, and so are the power-down rows (pd_current, wake, wake_lock,
wake_quiet). The device-voltage row, which now covers every device of every block over codes, a
code step, the buffer enable and a power-down cycle, is missed at 2.50 V at ff_cold on the
detector's follower gates and stays on the pending list with three new recorded attempts
(doc/attempts/, doc/notes.rst). In that run the faults check caught four of the five planted
faults: the layout fault's tuning run at ss_cold lost its operating point to an error of the kit
varactor's model, fixed by starting the operating points with the ibias switch closed. A second
clean-clone run of 3d7fb6a gave the same table and caught all five planted faults: two circuit
faults (pd_error, code_overlap), the power-down fault (pd_current), the layout fault (band_high at
ss_cold) and the logic fault (counter_bench).
signoff/bodkin_lo_crossed.toml ends SIGNOFF PASS (band_low 2.326 GHz, band_high 2.535 GHz, overlap
41.1 MHz, and 0.96 uA with lo_en low at ff, 1.98 V, 85 C with low passives). signoff/lo_core.toml
passes LVS, extraction and core_pout (+0.45 dBm worst, at ss_cold) and ends SIGNOFF OPEN on
Magic's licon.16 on the varactors, a fault of Magic's rules on the pending list. doc/datasheet.rst
has the figures at each corner, the power-down and wake figures, the lock range, the model's
parameters and the counter's flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit starts, buffer locks and drives its load, divider and counter run (typical) | at least 1 | 1 |  | tt | 1 | 1 | met, extracted core |
| Whole circuit starts, buffer locks and drives its load, divider and counter run | at least 1 | 1 |  | tt | 1 | 1 | met, extracted core |
| Whole circuit works in every mismatch sample | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met, extracted core |
| VCO start-up from supply ramp, on its own noise | at most 500 | 73.864 | ns | ss_cold | 56.65 | 73.864 | met, extracted core |
| Supply power, all blocks running | at most 38 | 23.878 | mW | tt | 23.878 | 23.878 | met, extracted core |
| Lowest frequency reached by any code | at most 2.38 | 2.2709 | GHz | ff_cold | 2.0929 | 2.2709 | met, extracted core |
| Highest frequency reached by any code | at least 2.5035 | 2.5392 | GHz | ss_cold | 2.5392 | 2.7904 | met, extracted core |
| Least overlap of adjacent coarse codes | at least 0 | 17.749 | MHz | ss_cold | 17.749 | 90.821 | met, extracted core |
| Phase noise at 1 MHz offset, Leeson estimate | at most -106 | -116.4 | dBc/Hz | ss_hot | -118.4 | -116.4 | met, extracted core |
| Phase noise at 1 MHz offset, Leeson estimate (stretch) | at most -112 | -117.6 | dBc/Hz | tt | -117.6 | -117.6 | met, extracted core (stretch) |
| Buffer output into 100 ohm and 0.3 pF differential, worse band edge | at least -6 | 0.26243 | dBm | ss_cold | 0.26243 | 1.2341 | met, extracted core |
| Buffer output in every mismatch sample | at least -6 | 0.88128 | dBm | tt sample 7 | 0.88128 | 1.421 | met, extracted core |
| Buffer against VCO frequency over 200 cycles, worse band edge | at most 100 | 51.343 | kHz | ss_hot | 16.652 | 51.343 | met, extracted core |
| Lock time after buffer enable, worse band edge | at most 100 | 27.863 | ns | ss_hot | 21.93 | 27.863 | met, extracted core |
| VCO frequency shift as the load steps from 100 to 50 ohm, worse band edge | at most 1 | 0.2904 | MHz | ff_cold | 0.10509 | 0.2904 | met, extracted core |
| Peak-detector reading at the test pad against the tank amplitude, untrimmed | at most 10 | 1.872 | % | ss_hot | 0.394 | 1.872 | met, extracted core |
| Peak-detector error in every mismatch sample, at the corners where the reading sits nearest its limit | at most 10 | 4.171 | % | ss_hot sample 10 | 0.58 | 4.171 | met, extracted core |
| Verilog-A model frequency against Vctrl, worst point against the transistors | at most 0.5 | 0.3352 | % | ff_cold | 0.0948 | 0.3352 | met, extracted core |
| Counter self-checking bench failures (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter worst setup slack, slow and fast corners with 5% derate | at least 0 | 13.61 | ns | tt | 13.61 | 13.61 | met |
| Counter worst hold slack, slow and fast corners with 5% derate | at least 0 | 0.11 | ns | tt | 0.11 | 0.11 | met |
| Counter routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Largest voltage across any two terminals of a device of any block, over codes, code step, enable and power-down | at most 1.98 | 2.5011 | V | ff_cold | 2.0366 | 2.5011 | missed, extracted core |
| Supply current with lo_en low, after 5 us, tsel 11 and every code bit on | at most 2 | 0.04744 | uA | ss_hot | 0.01737 | 0.04744 | met, extracted core |
| Wake from the last of supply, ibias and lo_en to the VCO within 5% and 1 MHz, worse case | at most 500 | 71.16 | ns | ss_hot | 61.07 | 71.16 | met, extracted core |
| Buffer lock after its internal enable in the wake runs, worse case | at most 100 | 28.51 | ns | ss_cold | 20.97 | 28.51 | met, extracted core |
| Buffer output before its internal enable, below its locked level, worse wake case | at least 20 | 49.98 | dB | ff_cold | 49.98 | 58.25 | met, extracted core |

The last whole CI run (`.ci/run` on a clean clone of 3d7fb6a, with an empty HOME) took 2759 s
(46 minutes) on 8 cores, and `make check` used 16,293 s of user and 177 s of system CPU time, over
the aims of 30 minutes and 12,500 CPU-s: the power-down logic
and the detector's units nearly doubled the cost of every oscillator step, and the wake and
device-voltage runs were added (doc/notes.rst).

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole LO at the typical corner, printing its figures |
| `make check` | the measurement tests, then `signoff run` on every configuration in signoff/, then the open items of signoff/pending |
| `make layout` | draws build/gds/lo_core.gds from the sizes in cells/lo_core.spice |
| `make extract` | extracts lo_core with `signoff extract` and merges its parallel fingers into build/merged/lo_core.spice, which the sign-off simulates |
| `make model` | compiles the Verilog-A tank model model/lo_vco.va with OpenVAF into build/model |
| `make flow` | the counter through the stock OpenROAD flow on sky130hd into build/flow; `make counter-plot` then draws doc/counter_layout.png |
| `make lock-range` | steps every code and vctrl with the buffer enabled at the four locked corners, and reads the detector at every code, outside CI; writes doc/lock_range.csv and doc/detector_codes.csv (77 minutes on 2 cores) |
| `make corners-crossed` | the short bench of every block at four crossed corners, outside CI; doc/crossed_corners.rst has the last results |

`make tables` writes the gm/ID tables that the sizing scripts in sizing/ read.

## Tools

The project needs `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus Verilog's
libvvp, Icarus Verilog 13, OpenVAF, the OpenROAD flow scripts under $FLOW_HOME with the sky130hd
platform, and Python 3.
The Python packages that any part of the project imports are listed in requirements.txt.
`.ci/run` installs ngspice, Icarus Verilog, make and Python's venv from Debian's packages where they
are missing, installs requirements.txt into a fresh Python environment of its own (build/ci-python)
that it puts first on PATH, and calls `make check`.

Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list in signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; lo_rf, lo_div64 and lo_top are the levels above |
| models/ | the lumped inductor |
| model/ | the Verilog-A tank model of the VCO |
| flow/ | the counter's configuration, constraints and run script for the stock OpenROAD flow |
| rtl/ | the frequency counter and its d_cosim wrapper |
| layout/ | the gdstk script that draws lo_core, and the finger merge of its extraction |
| sizing/ | gm/ID tables and the sizing scripts whose printed sizes are in the netlists |
| benches/ | ngspice decks and command benches, with their post scripts |
| measure/ | measurement code (crossings, frequency, amplitude, harmonics, lock time, settling, wake-up, device voltages, noise, Leeson estimate) |
| tests/ | tests of the measurement code, the counter bench, planted faults |
| doc/ | datasheet and its generator (doc/datasheet.py) and plots (doc/plots.py), design review, design notes, the device-voltage row's attempts, crossed-corner, lock-range and detector results |
