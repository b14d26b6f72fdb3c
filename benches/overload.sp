* overload: VIN held at VDD for 1 ms, then at VSS for 1 ms, each followed by a 300 mVpp, 1 kHz tone
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1

* SOURCE
* the tone runs throughout and the rail takes over while wr is high; releases at 1.2 and 3.2 ms
VRAIL rail 0 PWL(0 {vdd} 2m {vdd} 2.001m 0)
VWR  wr 0 PWL(0 0 0.2m 0 0.201m 1 1.2m 1 1.201m 0 2.2m 0 2.201m 1 3.2m 1 3.201m 0)
VT   tone 0 SIN(0.9 150m 1k 0)
BSRC vsrc 0 V=v(wr)*v(rail)+(1-v(wr))*v(tone)

.control
set wr_singlescale
set wr_vecnames
* the taps and the pair sources that the margins read
set pairs = ( v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2) )
save v(vout) $pairs
tran 0.5u 4.2m 0 1u
wrdata overload.dat v(vout) $pairs
.endc
.end
