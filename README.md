# bodkin-lo

bodkin-lo is a 2.4 GHz local-oscillator macro for a low-power radio transceiver on SKY130, built
from the kit's 1.8 V devices. An NMOS cross-coupled LC VCO with a PMOS tail, MOS varactors and a
3-bit MIM bank sets the frequency. Its tank drives the small injection pair of an injection-locked
buffer, whose own cross-coupled pair, tail and tank deliver at least -6 dBm into the 100 ohm
differential input of the mixer and PA driver. A clock input and a TSPC divide-by-64, a peak
detector, a test mux and a SystemVerilog frequency counter let a production tester check the
oscillator through one pad.

```
 ibias ─► lo_bias ─ pbias_vco, pbias_buf, nbias                 buf_en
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
| lo_core | yes | no | not run | not run | no |
| lo_tank | yes | no | | | |
| lo_bias | yes | no | | | |
| lo_clkin | yes | no | | | |
| lo_tspc2, lo_div64 | yes | no | | | |
| lo_pkdet | yes | no | | | |
| lo_testmux | yes | no | | | |
| lo_fcount (RTL) | Icarus bench and reset test | no flow run | | | |

lo_core is the one block to be drawn and extracted. The other blocks are judged on their schematics, with estimated wire loads.

## Results

The table is spec/table.md of the sign-off run `signoff run signoff/bodkin_lo.toml` on this
revision. Every figure is from the schematic, since no layout is drawn yet, and the phase noise is
a Leeson estimate. The run ended SIGNOFF OPEN: the four rows that are not measured are on the
pending list, with the model, the counter's flow and the layout. doc/datasheet.rst has the
figures at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit starts, buffer locks and drives its load, divider and counter run (typical) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole circuit starts, buffer locks and drives its load, divider and counter run | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole circuit works in every mismatch sample | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| VCO start-up from supply ramp, on its own noise | at most 500 | 62.987 | ns | ss_cold | 49.778 | 62.987 | met on the schematic |
| Supply power, all blocks running | at most 38 | 22.799 | mW | tt | 22.799 | 22.799 | met on the schematic |
| Lowest frequency reached by any code | at most 2.38 | 2.3483 | GHz | ff_cold | 2.1486 | 2.3483 | met on the schematic |
| Highest frequency reached by any code | at least 2.5035 | 2.5257 | GHz | ss_cold | 2.5257 | 2.8043 | met on the schematic |
| Least overlap of adjacent coarse codes | at least 0 | 22.151 | MHz | ss_cold | 22.151 | 87.667 | met on the schematic |
| Phase noise at 1 MHz offset, Leeson estimate | at most -106 | -115.2 | dBc/Hz | ss_hot | -116.3 | -115.2 | met on the schematic |
| Phase noise at 1 MHz offset, Leeson estimate (stretch) | at most -112 | -115.8 | dBc/Hz | tt | -115.8 | -115.8 | met on the schematic (stretch) |
| Buffer output into 100 ohm and 0.3 pF differential, worse band edge | at least -6 | 0.64948 | dBm | ss_cold | 0.64948 | 1.4845 | met on the schematic |
| Buffer output in every mismatch sample | at least -6 | 0.74879 | dBm | tt sample 1 | 0.74879 | 1.5851 | met on the schematic |
| Buffer against VCO frequency over 200 cycles, worse band edge | at most 100 | 25.299 | kHz | ss_hot | 6.526 | 25.299 | met on the schematic |
| Lock time after buffer enable, worse band edge | at most 100 | 21.897 | ns | ss_hot | 18.129 | 21.897 | met on the schematic |
| VCO frequency shift as the load steps from 100 to 50 ohm, worse band edge | at most 1 | 0.45695 | MHz | ss_hot | 0.25642 | 0.45695 | met on the schematic |
| Peak-detector reading at the test pad against the tank amplitude, untrimmed | at most 10 | 7.568 | % | ss_hot | 0.286 | 7.568 | met on the schematic |
| Peak-detector error in every mismatch sample | at most 10 | 2.749 | % | tt sample 1 | 0.215 | 2.749 | met on the schematic |
| Verilog-A model frequency against Vctrl, worst point against the transistors | at most 0.5 |  | % |  |  |  | not measured |
| Counter self-checking bench failures (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter worst setup slack, slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Counter worst hold slack, slow and fast corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Counter routing and DRC violations after the stock flow | at most 0 |  |  |  |  |  | not measured |

The last whole CI run (`.ci/run` on a clean clone) took 18 minutes on 8 cores, 17 of them in
`signoff run`.

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole LO at the typical corner, printing its figures |
| `make check` | the measurement tests, then `signoff run` on every configuration in signoff/, then the open items of signoff/pending |
| `make corners-crossed` | the short bench of every block at four crossed corners, outside CI; doc/crossed_corners.rst has the last results |

`make tables` writes the gm/ID tables that the sizing scripts in sizing/ read.

## Tools

The project needs `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus Verilog's
libvvp, Icarus Verilog 13, and Python 3 with numpy and pytest. `.ci/run` installs the Python
packages and calls `make check`.

Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list in signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; lo_rf, lo_div64 and lo_top are the levels above |
| models/ | the lumped inductor |
| rtl/ | the frequency counter and its d_cosim wrapper |
| sizing/ | gm/ID tables and the sizing scripts whose printed sizes are in the netlists |
| benches/ | ngspice decks and command benches, with their post scripts |
| measure/ | measurement code (crossings, frequency, amplitude, lock time, Leeson estimate) |
| tests/ | tests of the measurement code, the counter bench, planted faults |
| doc/ | datasheet, design review, design notes |
