* pairs: the five pairs of one transconductor apart, with the real bias, ladder and servo

.include block.sp

* PAIRS
* the devices, wells and tail of palwell_gm, each pair with its own drains held at 0.9 V
.subckt pair inp inn dp dn s wp wn vbt vdd
xp   dp inp s wp sg13_hv_pmos w=2u l=10u ng=1
xn   dn inn s wn sg13_hv_pmos w=2u l=10u ng=1
xta  vdd vbt ta vdd sg13_hv_pmos w=0.5u l=10u ng=1
xtb  ta  vbt tb vdd sg13_hv_pmos w=0.5u l=10u ng=1
xtc  tb  vbt tc vdd sg13_hv_pmos w=0.5u l=10u ng=1
xtd  tc  vbt td vdd sg13_hv_pmos w=0.5u l=10u ng=1
xte  td  vbt te vdd sg13_hv_pmos w=0.5u l=10u ng=1
xtf  te  vbt tf vdd sg13_hv_pmos w=0.5u l=10u ng=1
xtg  tf  vbt tg vdd sg13_hv_pmos w=0.5u l=10u ng=1
xth  tg  vbt s  vdd sg13_hv_pmos w=0.5u l=10u ng=1
.ends pair
xpair2  inp inn dp2  dn s2  w2p w2n vbt vdd pair
xpair1  inp inn dp1  dn s1  w1p w1n vbt vdd pair
xpair0  inp inn dp0  dn s0  w0  w0  vbt vdd pair
xpairm1 inp inn dpm1 dn sm1 w1n w1p vbt vdd pair
xpairm2 inp inn dpm2 dn sm2 w2n w2p vbt vdd pair
VP2  dp2  0 0.9
VP1  dp1  0 0.9
VP0  dp0  0 0.9
VPM1 dpm1 0 0.9
VPM2 dpm2 0 0.9
VN   dn 0 0.9

.control
dc VD -0.45 0.45 1m
let p2 = i(VP2)
let p1 = i(VP1)
let p0 = i(VP0)
let m1 = i(VPM1)
let m2 = i(VPM2)
set wr_singlescale
set wr_vecnames
wrdata pairs.dat p2 p1 p0 m1 m2
.endc
.end
