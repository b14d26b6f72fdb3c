* thd_point: whole filter, one tone of the model records, settled
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
.param vpp=0.3 ftone=1k tmax=1u
VSRC vsrc 0 SIN(0.9 {vpp/2} {ftone} 0)

* the tone and step as run, echoed so that the records can check what signoff set
.csparam tone_vpp={vpp}
.csparam tone_hz={ftone}
.csparam step_s={tmax}
.csparam step_us={tmax*1e6}

.control
save v(vout) v(xdut.outf) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
tran $&step_s 5m 2m $&step_s
echo "tone_vpp = $&tone_vpp"
echo "tone_hz = $&tone_hz"
echo "step_us = $&step_us"
set wr_singlescale
set wr_vecnames
wrdata thd_point.dat v(vout) v(xdut.outf) v(xdut.w2p) v(xdut.w1p) v(xdut.w0) v(xdut.w1n) v(xdut.w2n)
+ v(xdut.xgm1.sp2) v(xdut.xgm1.sp1) v(xdut.xgm1.s0) v(xdut.xgm1.sm1) v(xdut.xgm1.sm2)
+ v(xdut.xgm2.sp2) v(xdut.xgm2.sp1) v(xdut.xgm2.s0) v(xdut.xgm2.sm1) v(xdut.xgm2.sm2)
+ v(xdut.xgm3.sp2) v(xdut.xgm3.sp1) v(xdut.xgm3.s0) v(xdut.xgm3.sm1) v(xdut.xgm3.sm2)
.endc
.end
