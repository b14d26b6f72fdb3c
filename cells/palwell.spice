* palwell
.subckt palwell VIN VOUT IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* BIAS AND TRIM
xbias   IBIAS PD VBN VBF EN VDD VSS palwell_bias
xtrim   VBN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBT VBQ VDD VSS palwell_trim

* WELL BIAS
xladder V1 OUTF VBN VLG EN W2P W1P W0 W1N W2N VBF VDD VSS palwell_ladder
xservo  OUTF W1P W1N VLG VBT VDD VSS palwell_servo

* BIQUAD
xgm1    VIN  OUTF V1   VBT W2P W1P W0 W1N W2N VDD VSS palwell_gm
xgm2    V1   OUTF OUTF VBT W2P W1P W0 W1N W2N VDD VSS palwell_gm
xgm3    OUTF V1   V1   VBQ W2P W1P W0 W1N W2N VDD VSS palwell_gm
* 5 pF each, top plate on the signal
xc1     V1   VSS palwell_cap
xc2     OUTF VSS palwell_cap

* OUTPUT
xfollow OUTF VOUT VBF PD VDD VSS palwell_follower

* ROUTES BETWEEN LEAVES
* estimates for a floor plan of the drawn leaves side by side, about 0.1 fF/um of Metal2; each leaf's own
* wiring is in its extraction
cwv1  V1    VSS 30f
cwof  OUTF  VSS 40f
cwvbt VBT   VSS 30f
cwvbq VBQ   VSS 15f
cwvbn VBN   VSS 20f
cwvbf VBF   VSS 20f
cwen  EN    VSS 15f
cwlg  VLG   VSS 10f
cwib  IBIAS VSS 20f
cwpd  PD    VSS 15f
* the tap routes also carry the NWell-to-substrate junction of every well on them, which no extraction
* gives: 16 fF a pair well (40.6 um2), and at the same 0.39 fF/um2 the servo's wells, 286 um2 on W1P and
* 48 um2 on W1N
cww2p W2P   VSS 120f
cww1p W1P   VSS 230f
cww0  W0    VSS 120f
cww1n W1N   VSS 140f
cww2n W2N   VSS 120f
.ends palwell
