* response: whole filter from power-up in two orders at mid code, then 1 kHz and 20 kHz tones
.include host.sp

* SUPPLY AND BIAS RAMPS
* order 1: IBIAS arrives 200 us after VDD; order 2: VDD and IBIAS ramp together over 1 ms
.param tsupply=20u tbias=220u ramp=20u ttone=1m
VDD  vdd 0 PWL(0 0 {tsupply} {vdd})
IPT  0 ptat PWL(0 0 {tbias} 0 {tbias+ramp} 1)

* TONES
* 50 mV each, after the servo and the biquad have settled
VCM  cm 0 PWL(0 0 {tsupply} 0.9)
VLO  lo cm SIN(0 50m 1k {ttone})
VHI  vsrc lo SIN(0 50m 20k {ttone})

.control
* what the figures read; a reset drops the save list, so the second run repeats it
set figures = ( v(vdd) v(vin) v(vout) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2) v(xdut.xgm1.dp)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2) v(xdut.xgm2.dp)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2) v(xdut.xgm3.dp)
+ v(xdut.v1) v(xdut.outf) v(xdut.xservo.sr) v(xdut.xservo.du) v(xdut.vlg) v(xdut.xladder.fa) v(xdut.xladder.fb) )
save $figures
set wr_singlescale
set wr_vecnames
tran 0.5u 4m 0 1u
wrdata response.dat all
alterparam tsupply=1m
alterparam tbias=0
alterparam ramp=1m
alterparam ttone=2m
reset
save $figures
* at most 0.5 us a step: with 1 us the release stopped on a time step too small at typical
tran 0.5u 4.5m 0 0.5u
wrdata response_slow.dat all
.endc
.end
