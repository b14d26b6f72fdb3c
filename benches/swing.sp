* swing: output level range and input range of the whole filter at mid code, and its output resistance
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1

* INPUT RAMP
* 0.1 V/ms, so VOUT lags by the filter's 45 us delay, under 5 mV. The ramp runs down from 0.9 V
* first, because a DC sweep at ss and 0 C falls into gmin stepping at every point.
.param vlow=0.05 rate=100 tlow={0.2m + (0.9 - vlow)/rate}
VSRC vsrc 0 PWL(0 0.9 0.2m 0.9 {tlow} {vlow} {tlow + (vdd - vlow)/rate} {vdd})

* TEST CURRENT
IOUT 0 vout DC 0 AC 1

.control
save v(vin) v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
set wr_singlescale
set wr_vecnames
tran 5u 44.5m 0 5u
wrdata swing.dat v(vin) v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
ac lin 1 1k 1k
let rout_kohm = mag(v(vout))/1e3
print rout_kohm
.endc
.end
