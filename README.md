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

## Results

RESULTS

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole LO at the typical corner, printing its figures |
| `make check` | the measurement tests, then `signoff run` on every configuration in signoff/, then the open items of signoff/pending |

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
