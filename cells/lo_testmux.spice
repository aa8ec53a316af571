* lo_testmux: break-before-make test pad select
.subckt lo_testmux vdd vss lo_en tsel0 tsel1 pd_out pd_ref div_in tpad
* While lo_en is low both selects read 0, so the decoder holds 00: the pad is pulled low and
* no gate or the pad driver is on, whatever tsel is.

* select gates, nand with lo_en
XMP0 tsel0_b tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP0E tsel0_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN0 tsel0_b tsel0 tsel0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN0E tsel0_mid lo_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 tsel1_b tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1E tsel1_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1 tsel1_b tsel1 tsel1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1E tsel1_mid lo_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* true selects, low in power-down
XMP0T tsel0_t tsel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN0T tsel0_t tsel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1T tsel1_t tsel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1T tsel1_t tsel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decode, one per code
XDEC01 vdd vss tsel0_b tsel1_t tsel1_b enable01 enable01_b lo_testmux_select
XDEC10 vdd vss tsel0_t tsel1_b tsel1_t enable10 enable10_b lo_testmux_select
XDEC11 vdd vss tsel0_b tsel1_b tsel1_t enable11 enable11_b lo_testmux_select

* pad pull-down while no gate is closed
XMPD1 pull_a enable01 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPD2 pull_b enable10 pull_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPD3 pull enable11 pull_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMND1 pull enable01 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND2 pull enable10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND3 pull enable11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* discharges 5 pF from 1 V within the 5 ns break
XMPULL tpad pull vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector gates
* LVT on both sides. At ss_cold a 0.8 V level sits between both thresholds, and through a
* pfet_01v8 gate the pad lagged pd_out, at 1.0 to 1.1 V, by 60 mV.
XMGON tpad enable01 pd_out vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMGOP tpad enable01_b pd_out vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMGRN tpad enable10 pd_ref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMGRP tpad enable10_b pd_ref vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* divided clock, gated so that the driver idles unless selected
XMDA1 gated div_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDA2 gated enable11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDA3 gated div_in gated_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDA4 gated_n enable11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pad driver, taper of 4
XMDP1 drive1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN1 drive1 gated vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDN2 drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=0.25 and half as wide again, since it is off in power-down and at l=0.15 leaked 1.3 uA at
* ff, 1.98 V, 85 C
XMDP3 drive3 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMDN3 drive3 drive2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* divided clock gate
XMGDN tpad enable11 drive3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMGDP tpad enable11_b drive3 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* estimated wire load
CWIRE tpad vss 50f
.ends lo_testmux

* One decoded select. enable rises about 5 ns after both inputs are low and falls as soon as
* either rises, so a 1 ns select skew never closes a gate. in_b_b is the complement of in_b.
* Each PMOS stack's middle node is held at vdd while the lower device is off. Left floating, it
* was kicked to 2.27 V by the upper gate's rising edge, 0.29 V above vdd at ff_cold.
.subckt lo_testmux_select vdd vss in_a in_b in_b_b enable enable_b

* nor of the inputs
XMP1 nor_mid in_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP2 decoded in_b nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN1 decoded in_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 decoded in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK1 nor_mid in_b_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 decoded_b decoded vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 decoded_b decoded vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* delay, 100 kohm and 70 fF
XRD decoded delayed vss sky130_fd_pr__res_high_po w=0.35 l=97
XCD delayed vss sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
XMP4 delayed_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN4 delayed_b delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable = decoded and delayed
* decoded_b sits on the lower PMOS, so that the middle node's keeper has a sharp gate.
XMP6 and_mid delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP5 enable decoded_b and_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMK2 and_mid decoded vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5 enable decoded_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN6 enable delayed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7 enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN7 enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lo_testmux_select
