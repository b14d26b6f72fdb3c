* servo balance: the tap spacing W1P - W1N at which the replica's two sides carry equal current
VDD  vdd 0 {vdd}
VIN  in 0 0.9
VW1N w1n 0 2.15
VSP  w1p w1n 0.3

* VLG held near its level in the filter. The loop settles where this source carries no current.
VLG  vlg 0 0.9

* TAIL LINE
* diode copy of the replica tail at a pair's tail current, 10 nA at 27 C and proportional to temperature
XBA  vdd vbt ba  vdd sg13_hv_pmos w=0.5u l=10u ng=1
XBB  ba  vbt bb  vdd sg13_hv_pmos w=0.5u l=10u ng=1
XBC  bb  vbt bc  vdd sg13_hv_pmos w=0.5u l=10u ng=1
XBD  bc  vbt bd  vdd sg13_hv_pmos w=0.5u l=10u ng=1
XBE  bd  vbt be  vdd sg13_hv_pmos w=0.5u l=10u ng=1
XBF  be  vbt bf  vdd sg13_hv_pmos w=0.5u l=10u ng=1
XBG  bf  vbt bg  vdd sg13_hv_pmos w=0.5u l=10u ng=1
XBH  bg  vbt vbt vdd sg13_hv_pmos w=0.5u l=10u ng=1
BTL  vbt 0 I=10n*(temper+273.15)/300.15

xdut in w1p w1n vlg vbt vdd 0 palwell_servo

.control
dc VSP 0.15 0.5 0.5m
meas dc spacing when i(VLG)=0
let spacing_mv = spacing * 1000
print spacing_mv
.endc
.end
