* lo_rf: lo_core, lo_tank and both inductors
.include ../models/lo_ind.spice
.subckt lo_rf vdd vss vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf
+ vco_p vco_n vco_ct lo_p lo_n
xcore vdd vss vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct
+ bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 lo_p lo_n buf_ct enable_low lo_core
xtank vss vco_p vco_n vco_ct bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 lo_p lo_n buf_ct enable_low
+ lo_tank

* vco inductor, 4 nH differential
xvco_ind vco_p vco_n vco_ct lo_ind ind=4n q=8 fq=2.44g

* buffer inductor, 6.5 nH so that the 100 ohm load sets the tank's Q, from sizing/size_buffer.py
xbuf_ind lo_p lo_n buf_ct lo_ind ind=6.5n q=8 fq=2.44g
.ends lo_rf
