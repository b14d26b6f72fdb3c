* power: idle supply power at mid code, IBIAS included
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 0.9

.tran 1u 1m
.meas tran power_uw avg par('v(vdd)*(i(VIP)+i(VIB))*1e6') from=0.5m to=1m
.end
