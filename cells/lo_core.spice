* lo_core: VCO and injection-locked buffer active devices (the drawn core)
.subckt lo_core vdd vss vctrl code0 code1 code2 buf_en pbias_vco pbias_buf
+ vco_p vco_n vco_ct bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2
+ lo_p lo_n buf_ct

* vco

* buffer

.ends lo_core
