* wakeup: PD pulsed with a 300 mVpp, 1 kHz tone running, then power-up in two orders with the tone
.include host.sp

* SUPPLY, BIAS AND PD
* wake run: from the operating point, PD high from 0.1 to 0.4 ms; power-up runs (cold=1): IBIAS 200 us
* after VDD, then both over 1 ms
.param cold=0 tsupply=1u tbias=1u ramp=1u pdhigh=1
VDD  vdd 0 PWL(0 {(1-cold)*vdd} {tsupply} {vdd})
IPT  0 ptat PWL(0 {1-cold} {tbias} {1-cold} {tbias+ramp} 1)
VPDC pdc 0 PWL(0 0 0.1m 0 0.101m {pdhigh} 0.4m {pdhigh} 0.401m 0)

* TONE
VCM  cm 0 PWL(0 {(1-cold)*0.9} {tsupply} 0.9)
VSRC vsrc cm SIN(0 150m 1k 0)

.control
set wr_singlescale
set wr_vecnames
* the taps and the pair sources that the margins read; a reset drops the save list, so each run repeats it
set pairs = ( v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2) )
save v(vout) v(vdd) v(pd) $pairs
tran 0.5u 1.9m 0 1u
wrdata wakeup.dat all
alterparam pdhigh=0
alterparam cold=1
alterparam tsupply=20u
alterparam tbias=220u
alterparam ramp=20u
reset
save v(vdd) $pairs
tran 0.5u 1.2m 0 1u
wrdata wakeup_late_bias.dat all
alterparam tsupply=1m
alterparam tbias=1u
alterparam ramp=1m
reset
save v(vdd) $pairs
* trapezoidal, at most 0.2 us a step: with gear the release stopped on a time step too small at some corners
option method=trap
tran 0.5u 1.5m 0 0.2u
wrdata wakeup_together.dat all
.endc
.end
