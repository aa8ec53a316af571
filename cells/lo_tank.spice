* lo_tank: MIM bank, fixed and shunt capacitors of both tanks
.subckt lo_tank vss vco_p vco_n vco_ct bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 lo_p lo_n buf_ct enable_low

* vco fixed capacitance
* Two MIMs antiparallel across the tank, so that each side sees one top and one bottom plate.
* 599 fF differential in all, places the band on the extracted core, from sizing/size_vco.py
xvco_fixed_a vco_p vco_n sky130_fd_pr__cap_mim_m3_1 w=12.09 l=12.09
xvco_fixed_b vco_n vco_p sky130_fd_pr__cap_mim_m3_1 w=12.09 l=12.09

* vco bank, bottom plates on the switch nodes
* binary steps of 53.1 fF differential at tt, from sizing/size_vco.py
xvco_bank_p0 vco_p bank_p0 sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67
xvco_bank_n0 vco_n bank_n0 sky130_fd_pr__cap_mim_m3_1 w=7.67 l=7.67
xvco_bank_p1 vco_p bank_p1 sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9
xvco_bank_n1 vco_n bank_n1 sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9
xvco_bank_p2 vco_p bank_p2 sky130_fd_pr__cap_mim_m3_1 w=15.48 l=15.48
xvco_bank_n2 vco_n bank_n2 sky130_fd_pr__cap_mim_m3_1 w=15.48 l=15.48

* vco tail shunt, 2 pF, shorts the tail noise at 2 f0, from sizing/size_vco.py
xvco_shunt vco_ct vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* buffer
* trim, 22 fF differential, from sizing/size_buffer.py
xbuf_trim_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59
xbuf_trim_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59

* neutralisation, 3 fF, top plates on the VCO tank, from sizing/size_buffer.py
* Each MIM cancels one injection device's C_gd from the other buffer node, so the buffer's
* swing no longer sends a load-dependent current back into the VCO tank.
xbuf_neutral_p vco_p lo_p sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
xbuf_neutral_n vco_n lo_n sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07

* buffer tail shunt, 4 pF, from sizing/size_buffer.py
xbuf_shunt buf_ct vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* enable driver's low rail, 2 pF, 1.2 ns with the core's 0.6 kohm, from sizing/size_power_down.py
xbuf_low enable_low vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends lo_tank
