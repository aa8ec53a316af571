* lo_pkdet: tank peak and trough detector with replica references, G_pd = 0.65
.subckt lo_pkdet vdd vss vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref
* NMOS followers hold the tank's peak on pd_out and PMOS followers its trough on node trough,
* which an NMOS replica follower copies to pd_ref. The tank's common-mode second harmonic moves
* peak and trough alike, so it cancels in pd_out - pd_ref. Each follower type has a replica
* that sets its level, so the n U_T ln k offsets of both conduction angles cancel.
* The peak gates sit on gate_bias, at least the largest single-ended tank swing below vdd, so
* that no gate rides above the supply. A small gate swing (0.44 of the tank's) keeps pd_ref
* above 0.25 V at ss_cold from that lower bias.
* The tester reads A = 2 (pd_out - pd_ref) / 0.65. vco_ct is not used inside.
* In power-down gate_bias and bias_p fall to vss, lo_bias holds nbias at vss, and the holds
* float between the rails with every path from vdd off.
* The NMOS followers and their replica have their bulk on their source, in a deep n-well.

* local PMOS bias, 5 uA from nbias
XMBN pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82
XMBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.29 l=1 ad=1.24 as=1.24 pd=9.16 ps=9.16
* pull-up off in power-down
XMBD pbias lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate bias divider from a switched supply, 0.78 vdd unloaded, from sizing/size_pkdet.py
* The switch is l=0.25, since at l=0.15 it leaked 57 nA/um at ff, 85 C in power-down.
XMEN bias_top lo_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRB1 bias_top gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=3.4
XRB2 gate_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=14.6
* decoupling, 1 pF
XCB gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* PMOS replica, six units, bulk on source
* trough gate bias one trough-follower VGS below gate_bias, where the peak gates sit
XMRP1 bias_p bias_p gate_bias gate_bias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP2 bias_p bias_p gate_bias gate_bias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP3 bias_p bias_p gate_bias gate_bias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP4 bias_p bias_p gate_bias gate_bias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP5 bias_p bias_p gate_bias gate_bias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP6 bias_p bias_p gate_bias gate_bias sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 25.8 uA, 0.31 of the trough followers' peak density, from sizing/size_pkdet.py
XMSP bias_p nbias vss vss sky130_fd_pr__nfet_01v8 w=5.78 l=1 ad=1.68 as=1.68 pd=12.14 ps=12.14
* decoupling, 1 pF
XCBP bias_p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* peak coupling, 28 fF with 24 fF shunts, bottom plates on the tank and on vss
XCPP gate_p vco_p sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XCPN gate_n vco_n sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XCSP gate_p vss sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
XCSN gate_n vss sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31
* 50 kohm to gate_bias, 2.6 ns with the gate capacitance
XRPP gate_bias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=49
XRPN gate_bias gate_n vss sky130_fd_pr__res_high_po w=0.35 l=49

* peak followers, four units a side, bulk on source
* l=0.25, since at l=0.15 the drain voltage moved the offset by 63 mV/V
XMFP1 vdd gate_p pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP2 vdd gate_p pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP3 vdd gate_p pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP4 vdd gate_p pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN1 vdd gate_n pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN2 vdd gate_n pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN3 vdd gate_n pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN4 vdd gate_n pd_out pd_out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 uA, pd_out settles on the pad with a time constant of about 14 ns
XMSO pd_out nbias vss vss sky130_fd_pr__nfet_01v8 w=8.96 l=1 ad=2.6 as=2.6 pd=18.5 ps=18.5
* hold, 2 pF
XCHO pd_out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* trough coupling, 28 fF with 30 fF shunts, bottom plates on the tank and on vss
* The shunt is larger than the peak side's, since the PMOS gates are smaller, so that both gates
* swing alike and the second harmonic cancels.
XCTP trough_gate_p vco_p sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XCTN trough_gate_n vco_n sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XCSTP trough_gate_p vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCSTN trough_gate_n vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
* 50 kohm
XRTP bias_p trough_gate_p vss sky130_fd_pr__res_high_po w=0.35 l=49
XRTN bias_p trough_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=49

* trough followers, two units a side, bulk on source
* Drains on pd_ref, which sits one VGS below trough, so that their drain voltage stays
* constant as the swing changes. At l=0.15 with drains on vss the offset moved by 0.12 V/V.
XMTP1 pd_ref trough_gate_p trough trough sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTP2 pd_ref trough_gate_p trough trough sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTN1 pd_ref trough_gate_n trough trough sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTN2 pd_ref trough_gate_n trough trough sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 10 uA pull-up
XMPU trough pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.58 l=1 ad=2.49 as=2.49 pd=17.74 ps=17.74
* hold, 0.5 pF
XCHT trough vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* NMOS replica, eight units, gates on trough, bulk on source
* Large, since at this gain the replicas' offsets set the mismatch spread.
XMRB1 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB2 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB3 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB4 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB5 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB6 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB7 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB8 vdd trough pd_ref pd_ref sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 61.1 uA, 51.1 uA in the replica at 0.21 of the peak followers' peak density and 10 uA
* from the trough followers, from sizing/size_pkdet.py
XMSR pd_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=13.68 l=1 ad=3.97 as=3.97 pd=27.94 ps=27.94
* hold, 2 pF
XCHR pd_ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends lo_pkdet
