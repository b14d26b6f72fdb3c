* servo: 10% steps of IBIAS, up and back down, ring-back of the tap spacing W1P - W1N
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat PWL(0 1 0.5m 1 0.501m 1.1 1.25m 1.1 1.251m 1)
VSRC vsrc 0 0.9

.control
save v(xdut.w1p) v(xdut.w1n) v(xdut.vlg)
tran 0.5u 2m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata servo.dat v(xdut.w1p) v(xdut.w1n) v(xdut.vlg)
.endc
.end
