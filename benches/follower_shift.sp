* follower_shift: OUT - IN of the output follower at the filter's 0.9 V common mode, biased from a VBF diode

* BIAS
* 100 nA at 27 C, proportional to absolute temperature, into the 2 x 1/10 um diode of palwell_bias
IPT  0 ptat 1
RPT  ptat 0 1 tc1=3.3317e-3
BIF  vbf 0 I=100n*v(ptat)
XPFA vbf vbf pf vdd sg13_hv_pmos w=1u l=10u ng=1
XPFB pf vbf vdd vdd sg13_hv_pmos w=1u l=10u ng=1

VDD  vdd 0 {vdd}
VIN  in 0 0.9
VPD  pd 0 0
CL   out 0 2p
xdut in out vbf pd vdd 0 palwell_follower

.control
op
let shift_mv = (v(out) - v(in)) * 1000
print shift_mv
.endc
.end
