* lo_pkdet: tank peak detector with a replica reference, G_pd = 0.86
.subckt lo_pkdet vdd vss vco_p vco_n vco_ct nbias pd_out pd_ref
* The follower gates are AC coupled and biased at 0.7 vdd together with the replica gates.
* On the tank's own 0.55 V level even LVT followers leave pd_ref near 0.1 V at ss_cold, where
* the replica sink drops out of saturation, so vco_ct is not used inside.
* The tester reads A = 2 (pd_out - pd_ref) / 0.86.

* gate bias, 0.7 vdd
XRTOP vdd vbias vss sky130_fd_pr__res_high_po w=0.35 l=36
XRBOT vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=85
* 0.5 pF, settles the start-up step of the tank level in about 15 ns
XCBIAS vbias vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* coupling, 200 fF against 8 fF of follower gates, bottom plates on the tank
XCP gate_p vco_p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCN gate_n vco_n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
* 50 kohm, 16 MHz corner with the coupling
XRGP vbias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=49
XRGN vbias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=49

* followers, three units a side, 90 uA peak at 15 uA/um, from sizing/size_pkdet.py
XMFP1 vdd gate_p pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP2 vdd gate_p pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP3 vdd gate_p pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN1 vdd gate_n pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN2 vdd gate_n pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN3 vdd gate_n pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica, one unit a side at the same 15 uA/um
XMRP vdd vbias pd_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN vdd vbias pd_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sinks from the 5 uA nbias diode
* 20 uA, so that pd_out settles on the pad with a time constant of 11 to 16 ns
XMSO pd_out nbias vss vss sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
* 60 uA, k = 9 times the detector's scaled by one unit in three
XMSR pd_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=1 ad=3.9 as=3.9 pd=27.46 ps=27.46

* hold, 2 pF
XCHO pd_out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCHR pd_ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends lo_pkdet
