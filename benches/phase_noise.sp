* phase_noise: tank impedance, noise factor, flicker corner and amplitude for the Leeson estimate
.include $ROOT/cells/lo_rf.spice
* Sparse solver on purpose, because KLU gives wrong .noise results.
.options sparse

.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param ctrl = {vdd/2}
.param tank_only = 0
.param level = 0.65
.param hold = 0.4

* operating point from the logic's running state
.include $ROOT/benches/running_state.sp

* supply, bias current with its source's output resistance
vsup vdd 0 {vdd}
iib vdd ibias 100u
rib ibias 0 1meg

* In the tank-only runs the tail is off and the tank is held at 0.4 V, below the pair's threshold,
* so that the pair adds no negative conductance. vctrl moves with it, so the varactors keep the
* gate-to-well voltage that they see at the oscillating level.
vctrl vctrl_src 0 {ctrl - tank_only*(level - hold)}
rctrl vctrl_src vctrl 10
rtail_link pbias_bias pbias_vco {1m + tank_only*1t}
rtail_off pbias_vco vdd {1m + (1 - tank_only)*1t}
vhold hold_src 0 {hold}
rhold hold_src vco_ct {1m + (1 - tank_only)*1t}

vcode0 code0_src 0 {bit0*vdd}
vcode1 code1_src 0 {bit1*vdd}
vcode2 code2_src 0 {bit2*vdd}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
ven en_src 0 {vdd}
ren en_src buf_en 100
rlo_en vdd lo_en 100

xbias vdd 0 ibias lo_en lo_en_b pbias_bias pbias_buf nbias ready lo_bias
xrf vdd 0 vctrl code0 code1 code2 buf_en lo_en lo_en_b ready pbias_vco pbias_buf vco_p vco_n vco_ct lo_p lo_n lo_rf

* tank loads: both clock inputs and the detector
xclkin vdd 0 lo_en_b vco_p clk clock_supply lo_clkin
xclkin_dummy vdd 0 lo_en_b vco_n clk_dummy dummy_supply lo_clkin
xpkdet vdd 0 vco_p vco_n vco_ct nbias lo_en lo_en_b pd_out pd_ref lo_pkdet

* mixer input
rload lo_p lo_n 100
cload lo_p lo_n 0.3p

* differential probe: 1 A AC for the impedance, and the start kick in transient
iprobe vco_n vco_p dc 0 ac 1 pulse(0 200u 0.1n 50p 50p 0.3n 1)

* temperature readout for the post script
btemp temperature 0 v = temper
rtemp temperature 0 1meg

.control
set wr_vecnames
set wr_singlescale
set filetype = ascii
save v(vco_p) v(vco_n) v(vco_ct) v(temperature)

* loaded Q at every code, pair off
alterparam tank_only = 1
set q_low = 1e9
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      reset
      ac lin 241 1.9g 3.1g
      let z = mag(v(vco_p) - v(vco_n))
      meas ac z_peak max z
      let z_half = z_peak/sqrt(2)
      meas ac f_lower when z = z_half rise = 1
      meas ac f_upper when z = z_half fall = 1
      let q = sqrt(f_lower*f_upper)/(f_upper - f_lower)
      echo "code $b2$b1$b0 q $&q r $&z_peak"
      if $&q < $q_low
        set q_low = $&q
        set low2 = $b2
        set low1 = $b1
        set low0 = $b0
      end
      destroy all
    end
  end
end
alterparam bit0 = $low0
alterparam bit1 = $low1
alterparam bit2 = $low2

* amplitude and tank level at that code
alterparam tank_only = 0
reset
tran 4p 30n 0 4p
wrdata pn_tran.txt v(vco_p) v(vco_n)
meas tran tank_level avg v(vco_ct) from = 15n to = 30n
let temperature_c = v(temperature)[0]
set tank_level = $&tank_level
set temperature_c = $&temperature_c
destroy all

* final tank at the oscillating level
alterparam tank_only = 1
alterparam level = $tank_level
reset
ac lin 481 1.9g 3.1g
let z = mag(v(vco_p) - v(vco_n))
meas ac z_peak max z
let z_half = z_peak/sqrt(2)
meas ac f_lower when z = z_half rise = 1
meas ac f_upper when z = z_half fall = 1
let q = sqrt(f_lower*f_upper)/(f_upper - f_lower)
let f_tank = sqrt(f_lower*f_upper)
echo "code = $low2$low1$low0" > pn_tank.txt
echo "q_loaded = $&q" >> pn_tank.txt
echo "r_parallel = $&z_peak" >> pn_tank.txt
echo "f_tank = $&f_tank" >> pn_tank.txt
echo "tank_level = $tank_level" >> pn_tank.txt
echo "temperature_c = $temperature_c" >> pn_tank.txt
set f_tank = $&f_tank
destroy all

* noise at the operating point: at the tank frequency, and the tail's spectrum
* The summary count of 1 keeps each device's share. The first run makes noise1 alone, the
* second noise2 (densities) and noise3 (integrated).
delete all
alterparam tank_only = 0
reset
noise v(vco_p, vco_n) iprobe lin 1 $f_tank $f_tank 1
setplot noise1
write pn_noise_f0.raw
noise v(vco_ct) iprobe dec 10 100 100meg 1
setplot noise2
write pn_noise_tail.raw
destroy all

* trough at code 0 and vctrl low, where R_p is largest
save v(vco_p) v(vco_n)
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam ctrl = 0.2
reset
tran 4p 30n 0 4p
wrdata pn_trough.txt v(vco_p) v(vco_n)
.endc
.end
