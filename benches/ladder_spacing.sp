* ladder_spacing: the four string segment drops at the design's ladder current, fed from bias copies

* BIAS
* 100 nA into the 55-finger VBN diode of palwell_bias, so XNCA and XNCB carry half
IBN  vdd vbn 100n
XNB  vbn vbn 0 0 sg13_hv_nmos w=27.5u l=10u ng=55
* 100 nA out of the 2 x 1/10 um VBF diode, the current that each foot source repeats
XPFA vbf vbf pf vdd sg13_hv_pmos w=1u l=10u ng=1
XPFB pf vbf vdd vdd sg13_hv_pmos w=1u l=10u ng=1
IBF  vbf 0 100n
* 50 nA into a copy of the correction stack, so the top diode carries IBIAS and the string about 200 nA
ILG  vdd vlg 50n
XLA  vlg vlg la 0 sg13_hv_nmos w=0.5u l=10u ng=1
XLB  la vlg lb 0 sg13_hv_nmos w=0.5u l=10u ng=1
XLC  lb vlg lc 0 sg13_hv_nmos w=0.5u l=10u ng=1
XLD  lc vlg 0 0 sg13_hv_nmos w=0.5u l=10u ng=1

VDD  vdd 0 {vdd}
VEN  en 0 {vdd}
VIN  in 0 0.9
xdut in in vbn vlg en w2p w1p w0 w1n w2n vbf vdd 0 palwell_ladder

.control
op
compose drops values 0 0 0 0
let drops[0] = v(w1n) - v(w2n)
let drops[1] = v(w0) - v(w1n)
let drops[2] = v(w1p) - v(w0)
let drops[3] = v(w2p) - v(w1p)
let segment_ratio = vecmax(drops) / vecmin(drops)
let segment_mv = mean(drops) * 1000
let foot_mv = (v(w2n) - v(in)) * 1000
print segment_ratio segment_mv foot_mv
.endc
.end
