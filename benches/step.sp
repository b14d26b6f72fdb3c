* step: 20 mV input step at mid code
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 PWL(0 0.89 0.5m 0.89 0.501m 0.91)

.control
save v(vout)
tran 0.5u 1.5m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout)
.endc
.end
