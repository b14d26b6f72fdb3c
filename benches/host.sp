* host of the Palwell filter: PTAT bias from a pMOS mirror, trim and PD pins through 1 kOhm, 2 pF load
.include ../cells/palwell.spice

* BIAS INPUT
* 100 nA at 27 C, proportional to absolute temperature; the bench's IPT (1 A nominal) steps or ramps it.
* A cascoded pMOS mirror from VDD feeds the pin, so an opened pin runs into the mirror's compliance.
RPT  ptat 0 1 tc1=3.3317e-3
* the reference sink gives way as its node nears ground, so a supply ramp from zero does not drive it
* below ground
BIB  ibd 0 I=100n*v(ptat)*tanh(v(ibd)/0.2)
CIBD ibd 0 1p
XMDA ibc ibc vdd vdd sg13_hv_pmos w=20u l=10u ng=4
XMDB ibd ibd ibc vdd sg13_hv_pmos w=20u l=10u ng=4
XMOA ibo ibc vdd vdd sg13_hv_pmos w=20u l=10u ng=4
XMOB ibm ibd ibo vdd sg13_hv_pmos w=20u l=10u ng=4
* 1 GOhm across the mirror's output, as a real source has, which DC solves need with the pin's switch
* and detector; VIB reads only the current into the pin
RIB  ibm 0 1G
VIB  ibm ibias 0

* TRIM AND PD PINS
* bit parameters, mid code unless a bench sets them; drivers follow the supply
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
* pdc is the PD level as a share of VDD: 0 unless a bench drives it
BPD  tpd 0 V=v(vdd)*v(pdc)
RPD  tpd pd 1k
RPDC pdc 0 1G

* SOLVER HINTS
* starting guesses for the operating point: without them Newton fails at ss and 0 C and ngspice
* falls back to a transient op that stops while the VBN line is still charging
.nodeset v(xdut.vbn)=0.6 v(xdut.vbt)={vdd-1.1} v(xdut.vbq)={vdd-1.0} v(xdut.vbf)={vdd-1.1}
.nodeset v(xdut.outf)=0.9 v(xdut.v1)=0.9 v(vout)=1.6 v(xdut.vlg)=0.85
.nodeset v(xdut.w2p)=2.6 v(xdut.w1p)=2.47 v(xdut.w0)=2.34 v(xdut.w1n)=2.21 v(xdut.w2n)=2.08
.nodeset v(ibc)={vdd-0.65} v(ibd)={vdd-1.6} v(xdut.xbias.pdb)={vdd} v(xdut.en)={vdd} v(xdut.xbias.det)=0

* SIGNAL
* VIP reads the filter's own supply current, apart from the bias mirror's reference branch
RS   vsrc vin 10k
CL   vout 0 2p
VIP  vdd vddip 0
xdut vin vout ibias pd trim4 trim3 trim2 trim1 trim0 vddip 0 palwell
