* host of one transconductor: bias, trim, ladder and servo as gm2 sits in the filter, INP swept about INN
.include ../cells/palwell_bias.spice
.include ../cells/palwell_trim.spice
.include ../cells/palwell_ladder.spice
.include ../cells/palwell_servo.spice

* BIAS, TRIM AND PD PINS
* 100 nA PTAT through a cascoded pMOS mirror from VDD, as in the filter's host
BIB  ibd 0 I={100n*(temper+273.15)/300.15}*tanh(v(ibd)/0.2)
XMDA ibc ibc vdd vdd sg13_hv_pmos w=20u l=10u ng=4
XMDB ibd ibd ibc vdd sg13_hv_pmos w=20u l=10u ng=4
XMOA ibo ibc vdd vdd sg13_hv_pmos w=20u l=10u ng=4
XMOB ibias ibd ibo vdd sg13_hv_pmos w=20u l=10u ng=4
RIB  ibias 0 1G
VDD  vdd 0 {vdd}
VPD  pd 0 0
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
xbias   ibias pd vbn vbf en vdd 0 palwell_bias
xtrim   vbn trim4 trim3 trim2 trim1 trim0 vbt vbq vdd 0 palwell_trim
xladder inp inn vbn vlg en w2p w1p w0 w1n w2n vbf vdd 0 palwell_ladder
xservo  inn w1p w1n vlg vbt vdd 0 palwell_servo

* SOLVER HINT
* the servo's output and mirror diode: from zero, the first point of the sweep can settle on a false
* operating point with the replica mirror at 17 mV and VLG near ground, whose currents do not add up
.nodeset v(vlg)=0.86 v(xservo.du)=0.6
* bias lines, the release detector and the bias mirror, as in the filter's host
.nodeset v(en)={vdd} v(xbias.det)=0 v(xbias.pdb)={vdd} v(ibc)={vdd-0.65} v(ibd)={vdd-1.6} v(vbn)=0.55
.nodeset v(vbt)={vdd-1.0} v(vbq)={vdd-0.95}

* SWEEP
* INN and the ladder's OUTF follower on 0.9 V through 10 kOhm, INP and the V1 follower swept by VD
VCM  cm 0 0.9
RN   cm inn 10k
VD   inp_s cm 0
RP   inp_s inp 10k
