* well_hf: whole filter, 300 mVpp at 6.4 kHz, where VIN - OUTF peaks, and at 20 kHz
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
.param fsig=6.4k
VSRC vsrc 0 SIN(0.9 150m {fsig} 0)

.control
save v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
tran 0.5u 2m 1m 0.5u
set wr_singlescale
set wr_vecnames
wrdata well_hf.dat v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
alterparam fsig=20k
reset
tran 0.5u 1.5m 1m 0.5u
wrdata well_hf_20k.dat v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
.endc
.end
