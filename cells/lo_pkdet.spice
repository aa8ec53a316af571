* lo_pkdet: tank peak and trough detector with replica references, G_pd = 1.56
.subckt lo_pkdet vdd vss vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref
* NMOS followers hold the tank's peak on pd_out and PMOS followers its trough on node trough,
* which an NMOS replica follower copies to pd_ref. The tank's common-mode second harmonic moves
* peak and trough alike, so it cancels in pd_out - pd_ref. Each follower type has a replica
* that sets its level, so the n U_T ln k offsets of both conduction angles cancel.
* The tester reads A = 2 (pd_out - pd_ref) / 1.56. vco_ct is not used inside. In power-down
* lo_bias holds nbias at vss, which stops every branch, so lo_en and lo_en_b are not used inside.

* local PMOS bias, 5 uA from nbias
XMBN pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82
XMBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.29 l=1 ad=1.24 as=1.24 pd=9.16 ps=9.16

* PMOS replica, one unit a side
* trough gate bias one trough-follower VGS below vdd, where the peak gates sit
XMRP bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRN bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 10 uA, a third of the trough followers' peak density, from sizing/size_pkdet.py
XMSP bias_p nbias vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=1 ad=0.65 as=0.65 pd=5.06 ps=5.06

* peak coupling, 200 fF, bottom plates on the tank
XCPP gate_p vco_p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCPN gate_n vco_n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
* 50 kohm to vdd, 10 ns with the coupling
XRPP vdd gate_p vss sky130_fd_pr__res_high_po w=0.35 l=49
XRPN vdd gate_n vss sky130_fd_pr__res_high_po w=0.35 l=49

* peak followers, three units a side
* l=0.25, since at l=0.15 the drain voltage moved the offset by 63 mV/V
XMFP1 vdd gate_p pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP2 vdd gate_p pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP3 vdd gate_p pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN1 vdd gate_n pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN2 vdd gate_n pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN3 vdd gate_n pd_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 uA, pd_out settles on the pad with a time constant of about 14 ns
XMSO pd_out nbias vss vss sky130_fd_pr__nfet_01v8 w=8.96 l=1 ad=2.6 as=2.6 pd=18.5 ps=18.5
* hold, 2 pF
XCHO pd_out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* trough coupling, 200 fF, bottom plates on the tank
XCTP trough_gate_p vco_p sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCTN trough_gate_n vco_n sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
* 50 kohm
XRTP bias_p trough_gate_p vss sky130_fd_pr__res_high_po w=0.35 l=49
XRTN bias_p trough_gate_n vss sky130_fd_pr__res_high_po w=0.35 l=49

* trough followers, three units a side, bulk on source
* Drains on pd_ref, which sits one VGS below trough, so that their drain voltage stays
* constant as the swing changes. At l=0.15 with drains on vss the offset moved by 0.12 V/V.
XMTP1 pd_ref trough_gate_p trough trough sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTP2 pd_ref trough_gate_p trough trough sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTP3 pd_ref trough_gate_p trough trough sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTN1 pd_ref trough_gate_n trough trough sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTN2 pd_ref trough_gate_n trough trough sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTN3 pd_ref trough_gate_n trough trough sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 10 uA pull-up
XMPU trough pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8.58 l=1 ad=2.49 as=2.49 pd=17.74 ps=17.74
* hold, 0.5 pF
XCHT trough vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* NMOS replica, one unit a side, gates on trough
XMRB1 vdd trough pd_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRB2 vdd trough pd_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 54 uA, 44 uA in the replica at a third of the peak followers' peak density and 10 uA
* from the trough followers, from sizing/size_pkdet.py
XMSR pd_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=12.1 l=1 ad=3.51 as=3.51 pd=24.78 ps=24.78
* hold, 2 pF
XCHR pd_ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends lo_pkdet
