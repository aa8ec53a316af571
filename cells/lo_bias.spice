* lo_bias: reference mirrors for the VCO tail, the buffer tail and the detector sinks
.subckt lo_bias vdd vss ibias pbias_vco pbias_buf nbias

* input diode, gm/ID 10, from sizing/size_mirrors.py
xn_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* pbias_vco, 100 uA
* the VCO tail is 25 times this diode (nf=100)
xn_vco diode_vco ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xp_vco diode_vco diode_vco vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* filter, 800 kohm and 2 pF, pole at 100 kHz, from sizing/size_mirrors.py
* The mirror's flicker noise reaches the tail multiplied 625 times in power, so pbias_vco is
* filtered well below the 1 MHz offset. The MIM's bottom plate is on vdd, so that the tail's
* gate follows a supply step.
xr_vco diode_vco pbias_vco vss sky130_fd_pr__res_high_po w=0.35 l=795
xc_vco pbias_vco vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* filter bypass at power-up, from sizing/size_mirrors.py
* The filter alone would hold the tail off for microseconds after a supply ramp. The switch shorts
* its resistor while the start node, coupled to vdd by its MIM, is high, and turns off as the
* start node discharges through its resistor, a few hundred ns after the ramp. It is LVT, so that
* it keeps its drive with its source at the diode's level of about 0.5 V.
xn_bypass pbias_vco start diode_vco vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xc_start start vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr_start start vss vss sky130_fd_pr__res_high_po w=0.35 l=499

* pbias_buf, 100 uA, no filter so that the buffer tail never slews
* The buffer tail is sized from this diode: pfet_01v8 l=0.5, w=20 in 4 fingers of 5 um,
* 100 uA (5 uA/um, gm/ID 7 at tt), so 10 mA is 100 times it (nf=400).
xn_buf pbias_buf ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xp_buf pbias_buf pbias_buf vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* nbias, 5 uA
* Detector sinks are sized from the nbias diode: nfet_01v8 l=1, w=1.12, one finger, 5 uA.
xn_small turn ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1.12 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xp_turn turn turn vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4.29 nf=1 ad=1.244 as=1.244 pd=9.16 ps=9.16
xp_small nbias turn vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4.29 nf=1 ad=1.244 as=1.244 pd=9.16 ps=9.16
xn_nbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1.12 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
.ends lo_bias
