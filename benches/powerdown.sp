* powerdown: PD high, VIN swept from 0 to VDD, with V1 and OUTF started at 0, 0.9 V and VDD - 1 V
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VPDC pdc 0 1
VSRC vsrc 0 PWL(0 0 0.2m 0 0.45m {vdd})

* with V1, OUTF and VLG floating the operating point in power-down does not solve, and the failed gmin and
* source stepping took most of 400 s at slow_cold, so ngspice goes straight to its transient operating
* point; the figures count from 0.2 ms (measure.py), when the sweep starts
.option noopiter gminsteps=0 srcsteps=0
* V1 and OUTF hold their charge in power-down, so each run starts them at one level
.param level=0
.param start={level < 1.5 ? 0.9*level : vdd-1}
.ic v(xdut.v1)={start} v(xdut.outf)={start}

.control
set wr_singlescale
set wr_vecnames
* the taps and the pair sources that the margins read; a reset drops the save list, so each run repeats it
set pairs = ( v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2) )
* level 0, 1 and 2 start V1 and OUTF at 0, 0.9 V and VDD - 1 V
foreach level 0 1 2
  alterparam level = $level
  reset
  save v(vin) i(VIP) i(VIB) $pairs
  tran 2u 0.45m 0 2u
  wrdata powerdown_{$level}.dat all
end
.endc
.end
