* lo_bias: reference mirrors, power-down control and the VCO-ready timer
.subckt lo_bias vdd vss ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready

* power-down control for every block, from sizing/size_power_down.py
* lo_en_b drives the headers of the clock inputs, whose drains carry the clock's supply ripple.
* A 20 kohm pull-up holds its low level 30 to 55 mV up, so that the ripple coupled back never
* takes it below vss, where the headers would see more than the supply from gate to source.
xpd_inv_p lo_en_b lo_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_inv_n lo_en_b lo_en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_lift vdd lo_en_b vss sky130_fd_pr__res_high_po w=0.35 l=19

* ibias pin switch, from sizing/size_power_down.py
* A transmission gate opens the pin in power-down, so that the bias source's current stops
* instead of being sunk. Both halves are needed at 1.62 V, where the pin sits near 0.8 V, and
* both are l=0.25, since at l=0.15 the open gate leaked 0.3 uA at ff, 1.98 V, 85 C.
xn_pin ibias lo_en mirror vss sky130_fd_pr__nfet_01v8 l=0.25 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xp_pin ibias lo_en_b mirror vdd sky130_fd_pr__pfet_01v8 l=0.25 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xn_mirror_off mirror lo_en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input diode, gm/ID 10, from sizing/size_mirrors.py
xn_in mirror mirror vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* pbias_vco, 100 uA
* the VCO tail is 25 times this diode (nf=100)
xn_vco diode_vco mirror vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xp_vco diode_vco diode_vco vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* filter, 800 kohm and 2 pF, pole at 100 kHz, from sizing/size_mirrors.py
* The mirror's flicker noise reaches the tail multiplied 625 times in power, so pbias_vco is
* filtered well below the 1 MHz offset. The MIM's bottom plate is on vdd, so that the tail's
* gate follows a supply step.
xr_vco diode_vco pbias_vco vss sky130_fd_pr__res_high_po w=0.35 l=795
xc_vco pbias_vco vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* filter bypass while the timer runs
* LVT, so that it keeps its drive with its source at the diode's level of about 0.5 V
xn_bypass pbias_vco bypass diode_vco vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16

* pbias_buf, 100 uA, no filter so that the buffer tail never slews
* The buffer tail is sized from this diode: pfet_01v8 l=0.5, w=20 in 4 fingers of 5 um,
* 100 uA (5 uA/um, gm/ID 7 at tt), so 10 mA is 100 times it (nf=400).
xn_buf pbias_buf mirror vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
xp_buf pbias_buf pbias_buf vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* nbias, 5 uA
* Detector sinks are sized from the nbias diode: nfet_01v8 l=1, w=1.12, one finger, 5 uA.
xn_small turn mirror vss vss sky130_fd_pr__nfet_01v8 l=1 w=1.12 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xp_turn turn turn vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4.29 nf=1 ad=1.244 as=1.244 pd=9.16 ps=9.16
xp_small nbias turn vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4.29 nf=1 ad=1.244 as=1.244 pd=9.16 ps=9.16
xn_nbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1.12 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* power-down holds: both tails off, detector sinks off
xp_hold_vco pbias_vco lo_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_hold_buf pbias_buf lo_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_hold_nbias nbias lo_en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias current sense, from sizing/size_power_down.py
* The sink copies a tenth of ibias against a long PMOS that needs no bias of its own, so
* sense falls once about a third of ibias has arrived, whatever the supply did before.
xn_sense sense mirror vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_sense sense vss vdd vdd sky130_fd_pr__pfet_01v8 l=10 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias_on: lo_en high and ibias present
* The stack's order keeps its middle node inside the rails: the edge that would couple it beyond
* vss at wake arrives while the node is tied to vdd. The other order took it 0.13 V below vss.
xp_on_a on_mid lo_en_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_on_b bias_on sense on_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_on_a bias_on sense vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_on_b bias_on lo_en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_on_inv bias_on_b bias_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_on_inv bias_on_b bias_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready timer, 231 kohm and 0.5 pF, about 80 ns at tt, from sizing/size_power_down.py
* The timer starts from bias_on, the last of supply, ibias and lo_en to arrive, and is
* emptied as soon as bias_on falls, so that a short power-down restarts it from zero.
xr_timer bias_on timer vss sky130_fd_pr__res_high_po w=0.35 l=230
xc_timer timer vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xn_timer_reset timer bias_on_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_timer_inv timer_b timer vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_timer_inv timer_b timer vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ready ready timer_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_ready ready timer_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bypass while bias_on and not yet ready
* A NAND and an inverter, not a NOR, so that the bypass is off with its inputs low, as gmin
* stepping pulls them: with the NOR on, the operating point's gmin steps passed through states
* where the kit varactor's cosh overflowed.
xp_bypass_a bypass_b bias_on vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_bypass_b bypass_b timer_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_bypass_a bypass_b timer_b bypass_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_bypass_b bypass_mid bias_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_bypass_inv bypass bypass_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_bypass_inv bypass bypass_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lo_bias
