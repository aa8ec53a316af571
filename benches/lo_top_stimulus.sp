* lo_top bench body: inputs, loads and the circuit, shared by its noise and transient runs
iib vdd ibias pwl(0 0 20n 100u)
rib ibias 0 1meg
vctrl vctrl_src 0 {vdd/2}
rctrl vctrl_src vctrl 10
* code 3 at vdd/2, the band's centre at tt
rcode0 code0 vdd 1k
rcode1 code1 vdd 1k
rcode2 code2 0 1k
* buf_en before ready, so that the buffer turns on when the VCO is ready
ven en_src 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_src buf_en 100
rlo_en vdd lo_en 100
vtsel1 tsel1_src 0 pwl(0 0 150n 0 150.2n {vdd})
vtsel0 tsel0_src 0 pwl(0 0 151n 0 151.2n {vdd})
rtsel1 tsel1_src tsel1 100
rtsel0 tsel0_src tsel0 100

xlo vdd 0 ibias lo_en vctrl code0 code1 code2 buf_en tsel0 tsel1 lo_p lo_n div_out tpad lo_top

* mixer input and test pad
rload lo_p lo_n 100
cload lo_p lo_n 0.3p
cpad tpad 0 5p
rpad tpad 0 1meg
