* palwell_ladder
.subckt palwell_ladder INA INB VBN VLG EN W2P W1P W0 W1N W2N VBF VDD VSS

* FOOT
* one follower on V1 (INA) and one on OUTF (INB), each well on its own source, joined at W2N through equal
* base segments, so the ladder follows the mean of the two: the common mode of gm2 and gm3
* 45/6 um at 200 nA is IC 0.3 at the pairs' length, so |Vgs| tracks the pairs' over process and temperature
* and the junction margin rests on the base drop
XPFA  DA  INA FA FA sg13_hv_pmos w=45u l=6u ng=30
XPFB  DB  INB FB FB sg13_hv_pmos w=45u l=6u ng=30
XPAA  VDD VBF PA  VDD sg13_hv_pmos w=1u l=10u ng=1
XPAB  PA  VBF FA  VDD sg13_hv_pmos w=1u l=10u ng=1
XPBA  VDD VBF PB  VDD sg13_hv_pmos w=1u l=10u ng=1
XPBB  PB  VBF FB  VDD sg13_hv_pmos w=1u l=10u ng=1
* drain switches: open while EN is low, so the string carries no current and the wells rise to VDD with W2P
XSFA  DA  EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSFB  DB  EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
* 1400 um each: 1.9 MOhm in parallel, about 0.4 V at the ladder current, and a follower difference of
* 0.2 V moves 30 nA between the branches, so the mean holds over the differential range
XRBA  FA  W2N VSS rhigh w=0.5u l=1400u
XRBB  FB  W2N VSS rhigh w=0.5u l=1400u

* STRING
* 0.5 um rhigh; 230 um a segment is 0.68 MOhm, 136 mV at 200 nA, so the taps lag OUTF less near 20 kHz
XR1   W2N W1N VSS rhigh w=0.5u l=230u
XR2   W1N W0  VSS rhigh w=0.5u l=230u
XR3   W0  W1P VSS rhigh w=0.5u l=230u
XR4   W1P W2P VSS rhigh w=0.5u l=230u
XPUW  W2P EN  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* TOP
* diode at IC 1 and a 1:2 output: saturated with about 0.15 V, so W2P can rise to 2.8 V at 3.0 V
XPT   TOPG TOPG VDD VDD sg13_hv_pmos w=10u l=10u ng=10
XPO   W2P  TOPG VDD VDD sg13_hv_pmos w=20u l=10u ng=20
* half of IBIAS from the 0.5/10 um VBN finger, two deep
XNCA  TOPG VBN NCA VSS sg13_hv_nmos w=27.5u l=10u ng=55
XNCB  NCA  VBN VSS VSS sg13_hv_nmos w=27.5u l=10u ng=55
* servo correction: 4 x 0.5/10 um holds it in strong inversion at 50 nA, a low gm, so the loop needs only 2 pF
XNLA  TOPG VLG NLA VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNLB  NLA  VLG NLB VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNLC  NLB  VLG NLC VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNLD  NLC  VLG NCAP VSS sg13_hv_nmos w=0.5u l=10u ng=1
* correction cap: a VBN copy of 72 fingers, 1.3 IBIAS, in triode at the 0.25 to 1.04 IBIAS that the corners
* need; it bounds the ladder when the servo winds up, and opens the branch in power-down with VBN at VSS
XNCP  NCAP VBN VSS VSS sg13_hv_nmos w=36u l=10u ng=72

* OVERLOAD CLAMP
* XSD conducts once W2P rises past TOPG by its threshold, that is once XPO has left saturation and the string
* is pressed against VDD; ten times its current is then drawn from V1 and OUTF, so an input held at VDD parks
* them near the top of the input range with the spacing still standing, and they slew back sooner.
* Its well on VDD raises the threshold
XSD   SD  TOPG W2P VDD sg13_hv_pmos w=4u l=10u ng=1
XSDD  SD  SD  VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
* two VBN fingers take the first 3.6 nA, so the clamp stays off at the widest normal span, where W2P comes
* within 150 mV of VDD at 300 mVpp (ss, 70 C, 3.0 V)
XSDO  SD  VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=2
* SD held at VSS while EN is low, when the pull-up puts W2P at VDD and XSD would otherwise conduct
XSEP  ENB EN  VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XSEN  ENB EN  VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSDH  SD  ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSCA  INA SD  VSS VSS sg13_hv_nmos w=5u l=10u ng=10
XSCB  INB SD  VSS VSS sg13_hv_nmos w=5u l=10u ng=10
.ends palwell_ladder
