* gm_dc: one transconductor with its bias, ladder and servo, output held at 0.9 V

* HOST
BIB  vdd ibias I={100n*(temper+273.15)/300.15}
RIB  ibias 0 1G
VDD  vdd 0 {vdd}
VT4  t4 0 {vdd}
VT0  t0 0 0
RT4  t4 trim4 1k
RT3  t0 trim3 1k
RT2  t0 trim2 1k
RT1  t0 trim1 1k
RT0  t0 trim0 1k

* BLOCKS
xbias   ibias vbn vbf vdd 0 palwell_bias
xtrim   vbn trim4 trim3 trim2 trim1 trim0 vbt vbq vdd 0 palwell_trim
xladder inn vbn vlg w2p w1p w0 w1n w2n vbf vdd 0 palwell_ladder
xservo  inn w1p w1n vlg vbt vdd 0 palwell_servo
xdut    inp inn out vbt w2p w1p w0 w1n w2n vdd 0 palwell_gm

* SWEEP
VCM  cm 0 0.9
RN   cm inn 10k
VD   inp_s cm 0
RP   inp_s inp 10k
VOUT out 0 0.9

.control
dc VD -0.45 0.45 2m
let iout = i(VOUT)
set wr_singlescale
set wr_vecnames
wrdata gm_dc.dat iout
.endc
.end
