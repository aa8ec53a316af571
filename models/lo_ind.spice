* lo_ind: centre-tapped inductor, lumped, with a series R for its Q
.subckt lo_ind a b ct ind=4n q=8 fq=2.44g
* two uncoupled halves, so the differential inductance is ind
l_a a a_mid {ind/2}
r_a a_mid ct {6.283185307*fq*ind/(2*q)}
l_b b b_mid {ind/2}
r_b b_mid ct {6.283185307*fq*ind/(2*q)}
.ends lo_ind
