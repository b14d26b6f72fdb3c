* palwell_ladder
.subckt palwell_ladder IN VBN VLG W2P W1P W0 W1N W2N VBF VDD VSS

* FOOT
* follower of OUTF, well on its own source, at I_L plus one VBF copy (300 nA)
* 1/10 um sets the junction margin near 260 mV at slow_cold and 1 kHz; wider lowers it, narrower
* lifts W2P into the top mirror's headroom at 3.0 V
XPF   VSS IN FOOT FOOT sg13_hv_pmos w=1u l=10u ng=1
XPBA  VDD VBF PB  VDD sg13_hv_pmos w=1u l=10u ng=1
XPBB  PB  VBF FOOT VDD sg13_hv_pmos w=1u l=10u ng=1

* STRING
* 0.5 um rhigh; 230 um a segment is 0.68 MOhm, 136 mV at 200 nA, so the taps lag OUTF less near 20 kHz
XRB   FOOT W2N VSS rhigh w=0.5u l=85u
XR1   W2N W1N VSS rhigh w=0.5u l=230u
XR2   W1N W0  VSS rhigh w=0.5u l=230u
XR3   W0  W1P VSS rhigh w=0.5u l=230u
XR4   W1P W2P VSS rhigh w=0.5u l=230u

* TOP
* 2 x 1/10 um pMOS diode at IC 20 and a two-finger output, so the ladder carries twice the diode current
XPTA  TOPG TOPG PTA VDD sg13_hv_pmos w=1u l=10u ng=1
XPTB  PTA  TOPG VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XPOA  W2P  TOPG POA VDD sg13_hv_pmos w=2u l=10u ng=2
XPOB  POA  TOPG VDD VDD sg13_hv_pmos w=2u l=10u ng=2
* half of IBIAS from the 0.5/10 um VBN finger, two deep
XNCA  TOPG VBN NCA VSS sg13_hv_nmos w=27.5u l=10u ng=55
XNCB  NCA  VBN VSS VSS sg13_hv_nmos w=27.5u l=10u ng=55
* servo correction: 4 x 0.5/10 um holds it in strong inversion at 50 nA, a low gm, so the loop needs only 2 pF
XNLA  TOPG VLG NLA VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNLB  NLA  VLG NLB VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNLC  NLB  VLG NLC VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNLD  NLC  VLG VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

* WIRES
CWFT  FOOT VSS 10f
CWTG  TOPG VSS 10f
.ends palwell_ladder
