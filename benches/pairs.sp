* pairs: the five pairs of one transconductor apart, with the real bias, ladder and servo

* HOST
BIB  vdd ibias I={100n*(temper+273.15)/300.15}
RIB  ibias 0 1G
VDD  vdd 0 {vdd}
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
ET4  tp4 0 vdd 0 {bit4}
ET3  tp3 0 vdd 0 {bit3}
ET2  tp2 0 vdd 0 {bit2}
ET1  tp1 0 vdd 0 {bit1}
ET0  tp0 0 vdd 0 {bit0}
RT4  tp4 trim4 1k
RT3  tp3 trim3 1k
RT2  tp2 trim2 1k
RT1  tp1 trim1 1k
RT0  tp0 trim0 1k

* BLOCKS
xbias   ibias vbn vbf vdd 0 palwell_bias
xtrim   vbn trim4 trim3 trim2 trim1 trim0 vbt vbq vdd 0 palwell_trim
xladder inp inn vbn vlg w2p w1p w0 w1n w2n vbf vdd 0 palwell_ladder
xservo  inn w1p w1n vlg vbt vdd 0 palwell_servo

* PAIRS
* the devices, wells and tail of palwell_gm, each pair with its own drains held at 0.9 V
.subckt pair inp inn dp dn s wp wn vbt vdd
xp   dp inp s wp sg13_hv_pmos w=2u l=8u ng=1
xn   dn inn s wn sg13_hv_pmos w=2u l=8u ng=1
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

* SOLVER HINT
* the servo's output and mirror diode: from zero, the first point of the sweep can settle on a false
* operating point with the replica mirror at 17 mV and VLG near ground, whose currents do not add up
.nodeset v(vlg)=0.86 v(xservo.du)=0.6

* SWEEP
* as gm_dc: INN and the ladder's OUTF follower on 0.9 V through 10 kOhm, INP swept
VCM  cm 0 0.9
RN   cm inn 10k
VD   inp_s cm 0
RP   inp_s inp 10k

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
