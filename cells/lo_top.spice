* lo_top: the whole LO but the counter, which the decks run as RTL
.subckt lo_top vdd vss ibias lo_en vctrl code0 code1 code2 buf_en tsel0 tsel1 lo_p lo_n div_out tpad

* bias and power-down control
xbias vdd vss ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias

* oscillator, buffer and tanks
xrf vdd vss vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct
+ lo_p lo_n lo_rf

* clock input and its dummy on the other tank node
xclkin vdd vss lo_en_b vco_p clk clock_supply lo_clkin
xclkin_dummy vdd vss lo_en_b vco_n clk_dummy dummy_supply lo_clkin

* divider, on the clock input's switched supply
xdiv clock_supply vss lo_en_b clk div_out lo_div64

* test path
xpkdet vdd vss vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet
xmux vdd vss lo_en tsel0 tsel1 pd_out pd_ref div_out tpad lo_testmux

.ends lo_top
