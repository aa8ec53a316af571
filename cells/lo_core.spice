* lo_core: VCO and injection-locked buffer active devices (the drawn core)
.subckt lo_core vdd vss vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf
+ vco_p vco_n vco_ct bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2
+ lo_p lo_n buf_ct enable_low

* vco
* cross-coupled pair, 1.25 mA each at gm/ID 9.5, from sizing/size_vco.py
* Narrow on purpose: it lifts the tank level to keep the trough off ground at code 0.
xvco_pair_p vco_p vco_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xvco_pair_n vco_n vco_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* tail, 2.5 mA, 25x the pbias_vco diode, from sizing/size_vco.py
xvco_tail vco_ct pbias_vco vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=500 nf=100 ad=72.5 as=73.95 pd=29 ps=39.58

* varactors, gates on vctrl and wells on the tank
* 1.3 cap-high LSBs of swing-averaged change at ss_cold, code 7, from sizing/size_vco.py
xvco_var_p vctrl vco_p vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=63
xvco_var_n vctrl vco_n vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=63

* bank switches, Q 40 against each bit's MIMs, from sizing/size_vco.py
xvco_bank0 bank_p0 code0 bank_n0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xvco_bank1 bank_p1 code1 bank_n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=10.15 as=11.6 pd=4.06 ps=14.64
xvco_bank2 bank_p2 code2 bank_n2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=140 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7

* bank node bias, from sizing/size_vco.py
* Each bank node has its own unfiltered divider of two 48 kohm poly resistors, so an off switch's
* nodes sit at vdd/2 through 24 kohm and the tank swing on them stays within 1.98 V of every
* other terminal. An on switch's pull-downs reach vss through 2 kohm of poly, so the on nodes
* rest 60 to 85 mV up, above the ripple that the tank current leaves on them, and the code
* gates at vdd never see more than the supply across them.
* header, opens every divider in power-down, from sizing/size_power_down.py
* l=0.25, since at l=0.15 it leaked 0.3 uA at ff, 1.98 V, 85 C
xvco_header vdd_bank lo_en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
* bank_p0: divider, pull-down
xvco_up_p0 vdd_bank bank_p0 vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_bias_p0 bank_p0 vss vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_down_p0 bank_p0 code0 lift_p0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xvco_lift_p0 lift_p0 vss vss sky130_fd_pr__res_high_po w=0.35 l=1
* bank_n0: divider, pull-down
xvco_up_n0 vdd_bank bank_n0 vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_bias_n0 bank_n0 vss vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_down_n0 bank_n0 code0 lift_n0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xvco_lift_n0 lift_n0 vss vss sky130_fd_pr__res_high_po w=0.35 l=1

* bank_p1: divider, pull-down
xvco_up_p1 vdd_bank bank_p1 vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_bias_p1 bank_p1 vss vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_down_p1 bank_p1 code1 lift_p1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xvco_lift_p1 lift_p1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1
* bank_n1: divider, pull-down
xvco_up_n1 vdd_bank bank_n1 vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_bias_n1 bank_n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_down_n1 bank_n1 code1 lift_n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xvco_lift_n1 lift_n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1

* bank_p2: divider, pull-down
xvco_up_p2 vdd_bank bank_p2 vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_bias_p2 bank_p2 vss vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_down_p2 bank_p2 code2 lift_p2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xvco_lift_p2 lift_p2 vss vss sky130_fd_pr__res_high_po w=0.35 l=1
* bank_n2: divider, pull-down
xvco_up_n2 vdd_bank bank_n2 vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_bias_n2 bank_n2 vss vss sky130_fd_pr__res_high_po w=0.35 l=57
xvco_down_n2 bank_n2 code2 lift_n2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xvco_lift_n2 lift_n2 vss vss sky130_fd_pr__res_high_po w=0.35 l=1

* buffer
* 10 mA, 100x the pbias_buf diode, from sizing/size_buffer.py
xbuf_tail buf_tail pbias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2000 l=0.5 nf=400 ad=290 as=291.4 pd=116 ps=126.6
* enable switch, 0.3 V drop at ss_cold, from sizing/size_buffer.py
xbuf_switch buf_ct buf_en_b buf_tail vdd sky130_fd_pr__pfet_01v8 w=1370 l=0.15 nf=274 ad=198.6 as=200.1 pd=79.46 ps=90.04

* internal enable: buf_en and lo_en and ready
xbuf_nand_pa enable_b buf_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_nand_pb enable_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_nand_pc enable_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_nand_na enable_b buf_en nand_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_nand_nb nand_a lo_en nand_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_nand_nc nand_b ready vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_and_p enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_and_n enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch gate driver, its low rail lifted, from sizing/size_power_down.py
* The switch's gate couples the tail's 2 f0 ripple into the driver, which rang a few mV below
* vss and put more than the supply across the driver. Its source sits on enable_low, held
* about 55 mV up by 20 kohm from enable over 0.6 kohm, and decoupled by a MIM in lo_tank.
xbuf_inv_n buf_en_b enable enable_low vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbuf_inv_p buf_en_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xbuf_lift enable enable_low vss sky130_fd_pr__res_high_po w=0.35 l=19
xbuf_sink enable_low vss vss sky130_fd_pr__res_high_po w=1.41 l=1.6

* pair, gm R_e / 2 of 2.0 at ss_hot, from sizing/size_buffer.py
xbuf_pair_p lo_p lo_n vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18
xbuf_pair_n lo_n lo_p vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=11.6 ps=22.18

* injection pair, 0.79 mA at the fundamental for a +-7% lock range, from sizing/size_buffer.py
xbuf_inject_p lo_p vco_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xbuf_inject_n lo_n vco_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16

.ends lo_core
