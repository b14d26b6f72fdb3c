* gm_dc: one transconductor with its bias, ladder and servo, wired as gm2 sits in the filter, output held at 0.9 V

.include block.sp

xdut    inp inn out vbt w2p w1p w0 w1n w2n vdd 0 palwell_gm
VOUT out 0 0.9

.control
dc VD -0.45 0.45 2m
let iout = i(VOUT)
set wr_singlescale
set wr_vecnames
wrdata gm_dc.dat iout
.endc
.end
