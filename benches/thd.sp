* thd: whole filter, 300 mVpp at 1 kHz, settled
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 SIN(0.9 150m 1k 0)

.control
save v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
tran 1u 5m 2m 1u
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
.endc
.end
