* lo_div64: six TSPC stages, clk/64, on the clock input's switched supply
.subckt lo_div64 vdd vss lo_en_b clk div_out
X1 vdd vss lo_en_b clk div2 lo_tspc2
* scaled down from the second stage on
X2 vdd vss lo_en_b div2 div4 lo_tspc2 wn=0.84 wp=1.26
X3 vdd vss lo_en_b div4 div8 lo_tspc2 wn=0.42 wp=0.84
X4 vdd vss lo_en_b div8 div16 lo_tspc2 wn=0.42 wp=0.84
X5 vdd vss lo_en_b div16 div32 lo_tspc2 wn=0.42 wp=0.84
X6 vdd vss lo_en_b div32 div_out lo_tspc2 wn=0.42 wp=0.84
.ends lo_div64
