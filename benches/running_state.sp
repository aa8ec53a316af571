* Operating point from the bias and enable logic as it runs, for the decks that start from one
* with lo_en high and ibias present. From zero the ibias switch starts open, so the bias source
* drives the pin far beyond the supply through its 1 Mohm, and Newton walks through states where
* the kit varactor's cosh overflows, which ngspice reports as errors. Nodes of xbias and xrf.
.nodeset v(ready)=1.8 v(xbias.timer)=1.8 v(xbias.timer_b)=0 v(xbias.bypass)=0 v(xbias.bias_on)=1.8
+ v(xbias.bias_on_b)=0 v(xbias.sense)=0 v(lo_en_b)=0.05 v(xrf.xcore.enable_b)=0 v(xrf.xcore.enable)=1.8
+ v(xrf.xcore.buf_en_b)=0.05 v(xrf.enable_low)=0.05 v(ibias)=0.8 v(lo_en)=1.8 v(xbias.mirror)=0.75
