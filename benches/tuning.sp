* tuning: VCO frequency at every code and both ends of the vctrl range
.include $ROOT/cells/lo_rf.spice

.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param top = 0

* operating point from the logic's running state
.include $ROOT/benches/running_state.sp

* supply, bias current with its source's output resistance
vsup vdd 0 {vdd}
iib vdd ibias 100u
rib ibias 0 1meg

* controls through source resistances
vctrl vctrl_src 0 {0.2 + top*(vdd - 0.4)}
rctrl vctrl_src vctrl 10
vcode0 code0_src 0 {bit0*vdd}
vcode1 code1_src 0 {bit1*vdd}
vcode2 code2_src 0 {bit2*vdd}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
ven en_src 0 {vdd}
ren en_src buf_en 100
rlo_en vdd lo_en 100

xbias vdd 0 ibias lo_en lo_en_b pbias_vco pbias_buf nbias ready lo_bias
xrf vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf

* tank loads: both clock inputs and the detector
xclkin vdd 0 lo_en_b vco_p clk clock_supply lo_clkin
xclkin_dummy vdd 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin
xpkdet vdd 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet

* mixer input
rload lo_p lo_n 100
cload lo_p lo_n 0.3p

* start kick, 0.2 mA for 0.3 ns
ikick vco_p vco_n pulse(0 200u 0.1n 50p 50p 0.3n 1)

.save v(vco_p) v(vco_n)
.control
set wr_vecnames
set wr_singlescale
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      foreach end 0 1
        alterparam bit0 = $b0
        alterparam bit1 = $b1
        alterparam bit2 = $b2
        alterparam top = $end
        reset
        tran 4p 20n 0 4p
        wrdata tuning_{$b2}{$b1}{$b0}_{$end}.txt v(vco_p) v(vco_n)
        destroy all
      end
    end
  end
end
.endc
.end
