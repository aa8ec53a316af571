* lo_top: the whole LO but the counter, which the decks run as RTL
.subckt lo_top vdd vss ibias vctrl code0 code1 code2 buf_en tsel0 tsel1 lo_p lo_n div_out tpad

* bias
xbias vdd vss ibias pbias_vco pbias_buf nbias lo_bias

* oscillator, buffer and tanks
xrf vdd vss vctrl code0 code1 code2 buf_en pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf

* clock input and its dummy on the other tank node
xclkin vdd vss vco_p clk lo_clkin
xclkin_dummy vdd vss vco_n clk_dummy lo_clkin

* divider
xdiv vdd vss clk div_out lo_div64

* test path
xpkdet vdd vss vco_p vco_n vco_ct nbias pd_out pd_ref lo_pkdet
xmux vdd vss tsel0 tsel1 pd_out pd_ref div_out tpad lo_testmux

.ends lo_top
