* ibias: voltage of the IBIAS pin at codes 16, 0 and 31, fed 100 nA PTAT
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 0.9

* settled levels from a transient, because a failed operating point would pass silently
* VBT is printed beside the pin to show that each code took, since the pin hardly moves with the code
.control
tran 1u 1m
meas tran ibias_code16_v avg v(ibias) from=0.8m to=1m
meas tran vbt_code16_v avg v(xdut.vbt) from=0.8m to=1m
alterparam bit4=0
reset
tran 1u 1m
meas tran ibias_code0_v avg v(ibias) from=0.8m to=1m
meas tran vbt_code0_v avg v(xdut.vbt) from=0.8m to=1m
alterparam bit4=1
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
tran 1u 1m
meas tran ibias_code31_v avg v(ibias) from=0.8m to=1m
meas tran vbt_code31_v avg v(xdut.vbt) from=0.8m to=1m
.endc
.end
