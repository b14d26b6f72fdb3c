* palwell_servo
.subckt palwell_servo IN W1P W1N VLG VBT VDD VSS

* REPLICA TAIL
* copy of a pair tail, so each replica device runs at a pair device's current at every trim code
XTA   VDD VBT TA  VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTB   TA  VBT TB  VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTC   TB  VBT TC  VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTD   TC  VBT TD  VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTE   TD  VBT TE  VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTF   TE  VBT TF  VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTG   TF  VBT TG  VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTH   TG  VBT SR  VDD sg13_hv_pmos w=0.5u l=10u ng=1

* REPLICA PAIR
* 24 units in W1P against 1 in W1N: with the 2/10 pairs the linear range rose with the ratio up to 28, while
* the peak gm fell; 24 keeps the trim codes of the three corners inside the DAC with room for mismatch
* W/L 0.2 as in the pairs, at 5 um long to keep the gate-to-well load on W1P small
XRW   VLG IN SR W1P sg13_hv_pmos w=24u l=5u ng=24
XRU   DU  IN SR W1N sg13_hv_pmos w=1u l=5u ng=1

* MIRROR
* 4 x 1/10 um at 5 nA; diode on the unit side, so VLG rises when the spacing is too small
XNDA  DU  DU  NDA VSS sg13_hv_nmos w=1u l=10u ng=1
XNDB  NDA DU  NDB VSS sg13_hv_nmos w=1u l=10u ng=1
XNDC  NDB DU  NDC VSS sg13_hv_nmos w=1u l=10u ng=1
XNDD  NDC DU  VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XNOA  VLG DU  NOA VSS sg13_hv_nmos w=1u l=10u ng=1
XNOB  NOA DU  NOB VSS sg13_hv_nmos w=1u l=10u ng=1
XNOC  NOB DU  NOC VSS sg13_hv_nmos w=1u l=10u ng=1
XNOD  NOC DU  VSS VSS sg13_hv_nmos w=1u l=10u ng=1

* COMPENSATION
* 2 pF dominant pole on VLG; the servo bench settles a 10 % IBIAS step in about 0.3 ms with no ring-back
XCC   VLG VSS cap_cmim w=36.5u l=36.5u

.ends palwell_servo
