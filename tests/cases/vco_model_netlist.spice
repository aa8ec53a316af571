* lo_core and lo_tank, cut down for the vco_model netlist reader
.subckt lo_core vdd vss vctrl vco_p vco_n
xvco_var_n vctrl vco_n vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=63
xvco_pair_p vco_p vco_n vss vss sky130_fd_pr__nfet_01v8 ad=5.6 pd=42.24
+ as=7.05 ps=52.82 w=40 l=0.15 nf=8
xvco_var_p vctrl vco_p vss sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=63
.ends lo_core
.subckt lo_tank vss vco_p vco_n
xvco_pair_p vco_p vco_n sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends lo_tank
