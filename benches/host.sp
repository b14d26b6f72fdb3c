* host of the Palwell filter: PTAT bias from 1 GOhm, trim pins through 1 kOhm, 2 pF load
.include ../cells/palwell.spice

* BIAS INPUT
* 100 nA at 27 C, proportional to absolute temperature; the bench's IPT (1 A nominal) steps or ramps it
RPT  ptat 0 1 tc1=3.3317e-3
GIB  vdd ibias ptat 0 100n
RIB  ibias 0 1G

* TRIM PINS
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

* SOLVER HINTS
* starting guesses for the operating point: without them Newton fails at ss and 0 C and ngspice
* falls back to a transient op that stops while the VBN line is still charging
.nodeset v(xdut.vbn)=0.6 v(xdut.vbt)={vdd-1.1} v(xdut.vbq)={vdd-1.0} v(xdut.vbf)={vdd-1.1}
.nodeset v(xdut.outf)=0.9 v(xdut.v1)=0.9 v(vout)=1.6 v(xdut.vlg)=0.85
.nodeset v(xdut.w2p)=2.6 v(xdut.w1p)=2.47 v(xdut.w0)=2.34 v(xdut.w1n)=2.21 v(xdut.w2n)=2.08

* SIGNAL
RS   vsrc vin 10k
CL   vout 0 2p
xdut vin vout ibias trim4 trim3 trim2 trim1 trim0 vdd 0 palwell
