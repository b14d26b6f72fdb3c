* palwell_gm
.subckt palwell_gm INP INN OUT VBT W2P W1P W0 W1N W2N VDD VSS

* PAIRS
* W/L 0.2 puts 5 nA a device at IC 0.3, gm/ID 22 (sizing tables, wells 0.3 V above source): the narrower
* device spreads each pair's gm over a wider input, so a pair offset by mismatch bends the summed gm less
* 20 um2 a device; gm_dc under mismatch at slow_cold held 163 mV at worst, where 2.5/10 held 153 mV
XP2P  DP  INP SP2 W2P sg13_hv_pmos w=2u l=10u ng=1
XP2N  OUT INN SP2 W2N sg13_hv_pmos w=2u l=10u ng=1
XP1P  DP  INP SP1 W1P sg13_hv_pmos w=2u l=10u ng=1
XP1N  OUT INN SP1 W1N sg13_hv_pmos w=2u l=10u ng=1
XP0P  DP  INP S0  W0  sg13_hv_pmos w=2u l=10u ng=1
XP0N  OUT INN S0  W0  sg13_hv_pmos w=2u l=10u ng=1
XM1P  DP  INP SM1 W1N sg13_hv_pmos w=2u l=10u ng=1
XM1N  OUT INN SM1 W1P sg13_hv_pmos w=2u l=10u ng=1
XM2P  DP  INP SM2 W2N sg13_hv_pmos w=2u l=10u ng=1
XM2N  OUT INN SM2 W2P sg13_hv_pmos w=2u l=10u ng=1

* TAILS
* 8 x 0.5/10 um in series: W/L 1/160, 10 nA at IC 15, the finger of the VBT diode at 0.5 um wide
XT2A  VDD VBT T2A VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT2B  T2A VBT T2B VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT2C  T2B VBT T2C VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT2D  T2C VBT T2D VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT2E  T2D VBT T2E VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT2F  T2E VBT T2F VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT2G  T2F VBT T2G VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT2H  T2G VBT SP2 VDD sg13_hv_pmos w=0.5u l=10u ng=1

XT1A  VDD VBT T1A VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT1B  T1A VBT T1B VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT1C  T1B VBT T1C VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT1D  T1C VBT T1D VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT1E  T1D VBT T1E VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT1F  T1E VBT T1F VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT1G  T1F VBT T1G VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT1H  T1G VBT SP1 VDD sg13_hv_pmos w=0.5u l=10u ng=1

XT0A  VDD VBT T0A VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT0B  T0A VBT T0B VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT0C  T0B VBT T0C VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT0D  T0C VBT T0D VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT0E  T0D VBT T0E VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT0F  T0E VBT T0F VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT0G  T0F VBT T0G VDD sg13_hv_pmos w=0.5u l=10u ng=1
XT0H  T0G VBT S0  VDD sg13_hv_pmos w=0.5u l=10u ng=1

XTM1A VDD VBT TM1A VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM1B TM1A VBT TM1B VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM1C TM1B VBT TM1C VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM1D TM1C VBT TM1D VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM1E TM1D VBT TM1E VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM1F TM1E VBT TM1F VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM1G TM1F VBT TM1G VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM1H TM1G VBT SM1 VDD sg13_hv_pmos w=0.5u l=10u ng=1

XTM2A VDD VBT TM2A VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM2B TM2A VBT TM2B VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM2C TM2B VBT TM2C VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM2D TM2C VBT TM2D VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM2E TM2D VBT TM2E VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM2F TM2E VBT TM2F VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM2G TM2F VBT TM2G VDD sg13_hv_pmos w=0.5u l=10u ng=1
XTM2H TM2G VBT SM2 VDD sg13_hv_pmos w=0.5u l=10u ng=1

* MIRROR
* 4 x 0.5/10 um in series: W/L 1/80, 25 nA at IC 11; a quarter of the gate area of 8 x 1/10 um, for a faster mirror pole
XND1  DP  DP  ND1 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XND2  ND1 DP  ND2 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XND3  ND2 DP  ND3 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XND4  ND3 DP  VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

XNO1  OUT DP  NO1 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNO2  NO1 DP  NO2 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNO3  NO2 DP  NO3 VSS sg13_hv_nmos w=0.5u l=10u ng=1
XNO4  NO3 DP  VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1

.ends palwell_gm
