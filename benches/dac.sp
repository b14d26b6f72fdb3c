* dac: tail currents on VBT and VBQ at every trim code, through real transconductors

* HOST
IPT  0 ptat 1
RPT  ptat 0 1 tc1=3.3317e-3
BIB  ibd 0 I=100n*v(ptat)*tanh(v(ibd)/0.2)
CIBD ibd 0 1p
XMDA ibc ibc vdd vdd sg13_hv_pmos w=20u l=10u ng=4
XMDB ibd ibd ibc vdd sg13_hv_pmos w=20u l=10u ng=4
XMOA ibo ibc vdd vdd sg13_hv_pmos w=20u l=10u ng=4
XMOB ibias ibd ibo vdd sg13_hv_pmos w=20u l=10u ng=4
RIB  ibias 0 1G
VPD  pd 0 0
VDD  vdd 0 {vdd}
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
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
* the two transconductors stand for the gm1/gm2 and gm3 tails; their supply pins carry exactly five tails
xbias ibias pd vbn vbf en vdd 0 palwell_bias
xtrim vbn trim4 trim3 trim2 trim1 trim0 vbt vbq vdd 0 palwell_trim
VGT   vdd vddt 0
VGQ   vdd vddq 0
xgmt  cm cm outt vbt w2p w1p w0 w1n w2n vddt 0 palwell_gm
xgmq  cm cm outq vbq w2p w1p w0 w1n w2n vddq 0 palwell_gm

* OPERATING POINT
* starting guesses for the bias lines, the release detector and the bias mirror, as in the filter's host;
* the second line (the switch's ends, the detector's inverters, the tail gates) halves each operating point's
* time at slow_cold, from 74.5 to 33.2 s for four codes (doc/notes/mode-benches.md)
.nodeset v(en)={vdd} v(xbias.det)=0 v(xbias.pdb)={vdd} v(ibc)={vdd-0.65} v(ibd)={vdd-1.6} v(vbn)=0.55
.nodeset v(ibias)=0.6 v(xbias.pi)=0.6 v(xbias.detb)={vdd} v(xbias.detc)=0 v(ibo)={vdd-0.74} v(vbt)=1.98 v(vbq)=2.07
* inputs, outputs and taps at their levels in the filter at the typical corner
VCM   cm 0 0.9
VOT   outt 0 0.9
VOQ   outq 0 0.9
VW2P  w2p 0 2.65
VW1P  w1p 0 2.52
VW0   w0 0 2.38
VW1N  w1n 0 2.24
VW2N  w2n 0 2.11

.control
echo "code itail iquarter" > dac.dat
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          alterparam bit4 = $b4
          alterparam bit3 = $b3
          alterparam bit2 = $b2
          alterparam bit1 = $b1
          alterparam bit0 = $b0
          reset
          op
          let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
          let itail = i(VGT)/5
          let iquarter = i(VGQ)/5
          echo "$&code $&itail $&iquarter" >> dac.dat
          destroy all
        end
      end
    end
  end
end
.endc
.end
