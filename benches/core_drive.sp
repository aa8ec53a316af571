* core_drive: the core's buffer into the mixer load, mid-band code
.include $ROOT/cells/lo_rf.spice
.include $ROOT/cells/lo_tank.spice
.include $ROOT/cells/lo_bias.spice

* operating point from the logic's running state
.include $ROOT/benches/running_state.sp

* supply, bias current with its source's output resistance
vsup vdd 0 {vdd}
iib vdd ibias 100u
rib ibias 0 1meg

* code 3 and vctrl at mid-range, through source resistances
vctrl vctrl_src 0 {vdd/2}
rctrl vctrl_src vctrl 10
vcode0 code0_src 0 {vdd}
vcode1 code1_src 0 {vdd}
vcode2 code2_src 0 0
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
ven en_src 0 {vdd}
ren en_src buf_en 100
rlo_en vdd lo_en 100

xbias vdd 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias
xrf vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf

* mixer input
rload lo_p lo_n 100
cload lo_p lo_n 0.3p

* start kick, 0.2 mA for 0.3 ns
ikick vco_p vco_n pulse(0 200u 0.1n 50p 50p 0.3n 1)

.save v(vco_p) v(vco_n) v(lo_p) v(lo_n)
.control
set wr_vecnames
set wr_singlescale
tran 4p 60n 0 4p
wrdata core_drive.txt v(vco_p) v(vco_n) v(lo_p) v(lo_n)
.endc
.end
