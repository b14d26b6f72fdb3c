* startup: whole filter from power-up in two orders at mid code, output settling
.include host.sp

* SUPPLY AND BIAS RAMPS
* order 1: IBIAS arrives 200 us after VDD; order 2: VDD and IBIAS ramp together over 1 ms
* every source starts at zero, the start that keeps the slow_cold ramp from stalling (doc/notes/power-up-stall.md)
.param tsupply=20u tbias=220u ramp=20u
VDD  vdd 0 PWL(0 0 {tsupply} {vdd})
IPT  0 ptat PWL(0 0 {tbias} 0 {tbias+ramp} 1)
VSRC vsrc 0 PWL(0 0 {tsupply} 0.9)

* fixed 0.5 us step, and 2.5 ms or more after the slowest settling seen, because the post refuses a
* record whose last tenth is not flat
.control
save v(vdd) v(ptat) v(vin) v(vout)
set wr_singlescale
set wr_vecnames
tran 0.5u 4m 0 0.5u
wrdata startup.dat v(vdd) v(ptat) v(vin) v(vout)
alterparam tsupply=1m
alterparam tbias=0
alterparam ramp=1m
reset
tran 0.5u 5m 0 0.5u
wrdata startup_slow.dat v(vdd) v(ptat) v(vin) v(vout)
.endc
.end
