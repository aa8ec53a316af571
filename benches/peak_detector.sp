* peak_detector: detector reading at the test pad against the tank amplitude at codes 0 and 7
.include $ROOT/cells/lo_rf.spice

* operating point from the logic's running state
.include $ROOT/benches/running_state.sp

* supplies, split so that each part's current can be read
vrf vdd_rf 0 {vdd}
vclock vdd_clock 0 {vdd}
vdetector vdd_detector 0 {vdd}
vmux vdd_mux 0 {vdd}

* bias and controls through source impedances
iib vdd_rf ibias 100u
vctrl vctrl_src 0 {vdd/2}
rctrl vctrl_src vctrl 10
* code 0, then code 7 from 433 ns
vcode code_src 0 pwl(0 0 433n 0 433.2n {vdd})
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
ren vdd_rf buf_en 100
rlo_en vdd_rf lo_en 100

* start-up kick into the tank
ikick vco_p vco_n pwl(0 0 1n 0 1.1n 1m 1.3n 1m 1.4n 0)

xbias vdd_rf 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias
xrf vdd_rf 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf

* buffer load
rload lo_p lo_n 100
cload lo_p lo_n 0.3p

* clock input and its dummy, each loaded by a divider stage's clock input
* The stage is a 7 fF capacitor here, the charge its clock input takes on an edge at tt. The
* switching stage itself doubled the Newton iterations at ff_cold, and only the tank's load
* matters to the detector; lo_top and band_edges keep the divider.
xclkin vdd_clock 0 lo_en_b vco_p clk clock_supply lo_clkin
xclkin_dummy vdd_clock 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin
cclock_load clk 0 7f
cdummy_load clk_dummy 0 7f

* divided clock, 40 MHz CMOS through a source impedance, in place of the divider's last stage
vdiv div_src 0 pulse(0 {vdd} 3n 0.3n 0.3n 12.2n 25n)
rdiv div_src div_out 100

xpkdet vdd_detector 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet
xmux vdd_mux 0 lo_en tsel0 tsel1 pd_out pd_ref div_out tpad lo_testmux

* pad
cpad tpad 0 5p
rpad tpad 0 1meg

* Selects at code 0: 00, 01, then 01 to 10 through 11, then 00, 01, and 01 to 10 through 00,
* each two-bit change with 1 ns of skew. Each level is read 80 to 90 ns after its select,
* where it is within 0.5 mV of its final value: pd_out over 140 to 150 ns and 331 to 341 ns,
* pd_ref over 236 to 241 ns and 427 to 432 ns.
* At code 7 from 433 ns: 01 at 450 ns, 00 and 10 at 555 and 556 ns. pd_out is read over
* 545 to 555 ns in two halves, pd_ref over 641 to 646 ns.
vtsel0 tsel0_src 0 pwl(0 0 60n 0 60.2n {vdd} 151n {vdd} 151.2n 0 251n 0 251.2n {vdd} 341n {vdd} 341.2n 0
+ 450n 0 450.2n {vdd} 555n {vdd} 555.2n 0)
vtsel1 tsel1_src 0 pwl(0 0 150n 0 150.2n {vdd} 241n {vdd} 241.2n 0 342n 0 342.2n {vdd} 432n {vdd} 432.2n 0
+ 556n 0 556.2n {vdd})
rtsel0 tsel0_src tsel0 100
rtsel1 tsel1_src tsel1 100

.control
save v(vco_p) v(vco_n) v(tpad) v(pd_out) v(pd_ref) i(vrf) i(vclock) i(vdetector) i(vmux)
tran 20p 646n 0 20p
set wr_vecnames
set wr_singlescale
wrdata peak_detector.txt v(vco_p) v(vco_n) v(tpad) v(pd_out) v(pd_ref) i(vrf) i(vclock) i(vdetector) i(vmux)
.endc
.end
