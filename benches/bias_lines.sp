* bias_lines: the VBN and VBF lines of palwell_bias, each read by one copy, with 100 nA PTAT into IBIAS

* BIAS INPUT
IPT  0 ptat 1
RPT  ptat 0 1 tc1=3.3317e-3
BIB  vdd ibias I=100n*v(ptat)

VDD  vdd 0 {vdd}
VPD  pd 0 0
xdut ibias pd vbn vbf en vdd 0 palwell_bias
.nodeset v(vbn)=0.6 v(vbf)={vdd-1.1} v(en)={vdd} v(xdut.det)=0 v(xdut.pdb)={vdd}

* COPIES
* one 0.5/10 um VBN finger carries IBIAS/55, one VBF segment of 2 x 1/10 um carries IBIAS
XNC  dn vbn 0 0 sg13_hv_nmos w=0.5u l=10u ng=1
VDN  dn 0 1.0
XPCA vdd vbf pc vdd sg13_hv_pmos w=1u l=10u ng=1
XPCB pc vbf dp vdd sg13_hv_pmos w=1u l=10u ng=1
VDP  dp 0 1.6

.control
op
let ibias = 100n * v(ptat)
let vbn_copy_pct = 100 * (-55 * i(VDN) / ibias - 1)
let vbf_copy_pct = 100 * (i(VDP) / ibias - 1)
let en_v = v(en)
print vbn_copy_pct vbf_copy_pct en_v
if abs(vbn_copy_pct) > abs(vbf_copy_pct)
  let copy_error_pct = abs(vbn_copy_pct)
else
  let copy_error_pct = abs(vbf_copy_pct)
end
print copy_error_pct
.endc
.end
