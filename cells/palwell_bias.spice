* palwell_bias
.subckt palwell_bias IBIAS PD VBN VBF EN VDD VSS

* PD INVERTER
* the pin drives these two gates, the VBN pull-down and the VOUT hold, and PDB the other switches
XIP   PDB PD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XIN   PDB PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* IBIAS DIODE
* 55 fingers of 0.5/10 um: 1.8 nA a finger at IC 0.2, the finger that every VBN copy repeats
XNB   VBN VBN VSS VSS sg13_hv_nmos w=27.5u l=10u ng=55
* series switch at the pin: in power-down the pin is opened, not sunk, so the outside source runs into its
* compliance. With the switch after the 2 kOhm, the DAC bench's DC solve failed at some codes at ss and 0 C
XSB   IBIAS PDB PI VSS sg13_hv_nmos w=2u l=0.5u ng=1
* 2 kOhm between the switch and the diode, so the pin's routing and protection sit off the VBN gate line
XRB   PI VBN VSS rppd w=0.5u l=4u
XPDN  VBN PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* FOLLOWER LINE
* equal copy of IBIAS into a 2 x 1/10 um pMOS diode at IC 20; the followers repeat its segment
XNF   VBF  VBN VSS VSS sg13_hv_nmos w=27.5u l=10u ng=55
XPFA  VBF  VBF PF  VDD sg13_hv_pmos w=1u l=10u ng=1
XPFB  PF   VBF VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XPUF  VBF  PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* BIAS DETECTOR
* DET is coupled up with VDD at power-up and held at VDD in power-down, and only current from a VBN copy can
* discharge it, so EN stays low, holding the wells at VDD, until IBIAS flows into the diode
XCD   VDD DET cap_cmim w=8.2u l=8.2u
XPUD  DET PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* 10 fingers: 18 nA takes DET down in about 10 us; no current flows once DET is low
XDN   DET VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=10
XI1P  DETB DET VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XI1N  DETB DET VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XI2P  DETC DETB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XI2N  DETC DETB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XI3P  EN DETC VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XI3N  EN DETC VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

.ends palwell_bias
