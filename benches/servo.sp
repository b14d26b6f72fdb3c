* servo: 10% step of IBIAS, ring-back of the tap spacing W1P - W1N
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat PWL(0 1 0.5m 1 0.501m 1.1)
VSRC vsrc 0 0.9

.control
save v(xdut.w1p) v(xdut.w1n)
tran 0.5u 2m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata servo.dat v(xdut.w1p) v(xdut.w1n)
.endc
.end
