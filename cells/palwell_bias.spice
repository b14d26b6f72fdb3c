* palwell_bias
.subckt palwell_bias IBIAS VBN VBF VDD VSS

* IBIAS DIODE
* 55 fingers of 0.5/10 um: 1.8 nA a finger at IC 0.2, the finger that every VBN copy repeats
XNB   VBN VBN VSS VSS sg13_hv_nmos w=27.5u l=10u ng=55
* 2 kOhm between the pin and the diode, so the pin's routing and protection sit off the VBN gate line
XRB   IBIAS VBN VSS rppd w=0.5u l=4u

* FOLLOWER LINE
* equal copy of IBIAS into a 2 x 1/10 um pMOS diode at IC 20; the followers repeat its segment
XNF   VBF  VBN VSS VSS sg13_hv_nmos w=27.5u l=10u ng=55
XPFA  VBF  VBF PF  VDD sg13_hv_pmos w=1u l=10u ng=1
XPFB  PF   VBF VDD VDD sg13_hv_pmos w=1u l=10u ng=1

* WIRES
CWIB  IBIAS VSS 20f
CWVBN VBN VSS 30f
CWVBF VBF VSS 20f
.ends palwell_bias
