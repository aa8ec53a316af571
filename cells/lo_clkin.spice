* lo_clkin: tank tap to a full-swing clock for the divider
.subckt lo_clkin vdd vss lo_en_b in out supply

* power-down header, also the divider's supply, from sizing/size_power_down.py
* 2 mA of clock input and divider with at most 50 mV across it at ss_cold. High threshold, since
* a pfet_01v8 of this width leaked 2 uA at ff, 1.98 V, 85 C, the whole power-down budget.
xp_header supply lo_en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=260 l=0.15 nf=52 ad=37.7 as=39.15 pd=15.08 ps=25.66

* coupling, 40 fF
XC1 gate in sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* input inverter, held at its trip point by the feedback resistor
* LVT NMOS at twice the driver's width, since with nfet_01v8 the trip point at ss_cold leaves both
* devices near threshold and the stage has no gain at 3.3 GHz. Smaller widths fail there.
XMP1 amp gate supply vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1 amp gate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 58 kohm, high-pass corner well below 100 MHz
XR1 gate amp vss sky130_fd_pr__res_high_po w=0.35 l=58

* driver for the first TSPC stage
XMP2 out amp supply vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 out amp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* power-down clamps: amp and clock low, so that no node floats
* amp, not gate, is clamped: the gate then follows through the feedback resistor in a few ns,
* after the tank has rung down, while a clamp on the gate held the tank's last swing around vss.
xn_clamp_amp amp lo_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_clamp_out out lo_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
CWIRE out vss 10f
.ends lo_clkin
