* palwell_trim
.subckt palwell_trim VBN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBT VBQ VDD VSS

* TAIL DIODES
* 5 fingers of 0.45 um against the 0.5 um tail finger: a pair tail carries 1/4.5 of this diode, 11 % more
* than at equal fingers, which the 2/10 pairs need for their linear range; the narrow-width difference moves
* with the corner and the trim takes it up
XDT1  VDD VBT DT1 VDD sg13_hv_pmos w=2.25u l=10u ng=5
XDT2  DT1 VBT DT2 VDD sg13_hv_pmos w=2.25u l=10u ng=5
XDT3  DT2 VBT DT3 VDD sg13_hv_pmos w=2.25u l=10u ng=5
XDT4  DT3 VBT DT4 VDD sg13_hv_pmos w=2.25u l=10u ng=5
XDT5  DT4 VBT DT5 VDD sg13_hv_pmos w=2.25u l=10u ng=5
XDT6  DT5 VBT DT6 VDD sg13_hv_pmos w=2.25u l=10u ng=5
XDT7  DT6 VBT DT7 VDD sg13_hv_pmos w=2.25u l=10u ng=5
XDT8  DT7 VBT VBT VDD sg13_hv_pmos w=2.25u l=10u ng=5
* 12 fingers, so a gm3 tail on VBQ carries 5/12 of a tail on VBT for the same DAC current
XDQ1  VDD VBQ DQ1 VDD sg13_hv_pmos w=5.4u l=10u ng=12
XDQ2  DQ1 VBQ DQ2 VDD sg13_hv_pmos w=5.4u l=10u ng=12
XDQ3  DQ2 VBQ DQ3 VDD sg13_hv_pmos w=5.4u l=10u ng=12
XDQ4  DQ3 VBQ DQ4 VDD sg13_hv_pmos w=5.4u l=10u ng=12
XDQ5  DQ4 VBQ DQ5 VDD sg13_hv_pmos w=5.4u l=10u ng=12
XDQ6  DQ5 VBQ DQ6 VDD sg13_hv_pmos w=5.4u l=10u ng=12
XDQ7  DQ6 VBQ DQ7 VDD sg13_hv_pmos w=5.4u l=10u ng=12
XDQ8  DQ7 VBQ VBQ VDD sg13_hv_pmos w=5.4u l=10u ng=12

* VBT BRANCHES
* every branch is 5 x 10 um long against the 10 um IBIAS diode, so a 0.5 um finger carries IBIAS/275 (0.36 nA)
* fixed part 93 fingers (0.75 of nominal), bits 2 to 32 fingers (half a step each), switched at the foot
XTF1  VBT VBN TF1 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XTF2  TF1 VBN TF2 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XTF3  TF2 VBN TF3 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XTF4  TF3 VBN TF4 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XTF5  TF4 VBN TFS VSS sg13_hv_nmos w=46.5u l=10u ng=93
XTFS  TFS VDD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XT01  VBT VBN T01 VSS sg13_hv_nmos w=1u l=10u ng=2
XT02  T01 VBN T02 VSS sg13_hv_nmos w=1u l=10u ng=2
XT03  T02 VBN T03 VSS sg13_hv_nmos w=1u l=10u ng=2
XT04  T03 VBN T04 VSS sg13_hv_nmos w=1u l=10u ng=2
XT05  T04 VBN T0S VSS sg13_hv_nmos w=1u l=10u ng=2
XT0S  T0S TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XT11  VBT VBN T11 VSS sg13_hv_nmos w=2u l=10u ng=4
XT12  T11 VBN T12 VSS sg13_hv_nmos w=2u l=10u ng=4
XT13  T12 VBN T13 VSS sg13_hv_nmos w=2u l=10u ng=4
XT14  T13 VBN T14 VSS sg13_hv_nmos w=2u l=10u ng=4
XT15  T14 VBN T1S VSS sg13_hv_nmos w=2u l=10u ng=4
XT1S  T1S TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XT21  VBT VBN T21 VSS sg13_hv_nmos w=4u l=10u ng=8
XT22  T21 VBN T22 VSS sg13_hv_nmos w=4u l=10u ng=8
XT23  T22 VBN T23 VSS sg13_hv_nmos w=4u l=10u ng=8
XT24  T23 VBN T24 VSS sg13_hv_nmos w=4u l=10u ng=8
XT25  T24 VBN T2S VSS sg13_hv_nmos w=4u l=10u ng=8
XT2S  T2S TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XT31  VBT VBN T31 VSS sg13_hv_nmos w=8u l=10u ng=16
XT32  T31 VBN T32 VSS sg13_hv_nmos w=8u l=10u ng=16
XT33  T32 VBN T33 VSS sg13_hv_nmos w=8u l=10u ng=16
XT34  T33 VBN T34 VSS sg13_hv_nmos w=8u l=10u ng=16
XT35  T34 VBN T3S VSS sg13_hv_nmos w=8u l=10u ng=16
XT3S  T3S TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XT41  VBT VBN T41 VSS sg13_hv_nmos w=16u l=10u ng=32
XT42  T41 VBN T42 VSS sg13_hv_nmos w=16u l=10u ng=32
XT43  T42 VBN T43 VSS sg13_hv_nmos w=16u l=10u ng=32
XT44  T43 VBN T44 VSS sg13_hv_nmos w=16u l=10u ng=32
XT45  T44 VBN T4S VSS sg13_hv_nmos w=16u l=10u ng=32
XT4S  T4S TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* VBQ BRANCHES
* a copy of the VBT branches, so both lines move by the same factor at every code
XQF1  VBQ VBN QF1 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XQF2  QF1 VBN QF2 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XQF3  QF2 VBN QF3 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XQF4  QF3 VBN QF4 VSS sg13_hv_nmos w=46.5u l=10u ng=93
XQF5  QF4 VBN QFS VSS sg13_hv_nmos w=46.5u l=10u ng=93
XQFS  QFS VDD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XQ01  VBQ VBN Q01 VSS sg13_hv_nmos w=1u l=10u ng=2
XQ02  Q01 VBN Q02 VSS sg13_hv_nmos w=1u l=10u ng=2
XQ03  Q02 VBN Q03 VSS sg13_hv_nmos w=1u l=10u ng=2
XQ04  Q03 VBN Q04 VSS sg13_hv_nmos w=1u l=10u ng=2
XQ05  Q04 VBN Q0S VSS sg13_hv_nmos w=1u l=10u ng=2
XQ0S  Q0S TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XQ11  VBQ VBN Q11 VSS sg13_hv_nmos w=2u l=10u ng=4
XQ12  Q11 VBN Q12 VSS sg13_hv_nmos w=2u l=10u ng=4
XQ13  Q12 VBN Q13 VSS sg13_hv_nmos w=2u l=10u ng=4
XQ14  Q13 VBN Q14 VSS sg13_hv_nmos w=2u l=10u ng=4
XQ15  Q14 VBN Q1S VSS sg13_hv_nmos w=2u l=10u ng=4
XQ1S  Q1S TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XQ21  VBQ VBN Q21 VSS sg13_hv_nmos w=4u l=10u ng=8
XQ22  Q21 VBN Q22 VSS sg13_hv_nmos w=4u l=10u ng=8
XQ23  Q22 VBN Q23 VSS sg13_hv_nmos w=4u l=10u ng=8
XQ24  Q23 VBN Q24 VSS sg13_hv_nmos w=4u l=10u ng=8
XQ25  Q24 VBN Q2S VSS sg13_hv_nmos w=4u l=10u ng=8
XQ2S  Q2S TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XQ31  VBQ VBN Q31 VSS sg13_hv_nmos w=8u l=10u ng=16
XQ32  Q31 VBN Q32 VSS sg13_hv_nmos w=8u l=10u ng=16
XQ33  Q32 VBN Q33 VSS sg13_hv_nmos w=8u l=10u ng=16
XQ34  Q33 VBN Q34 VSS sg13_hv_nmos w=8u l=10u ng=16
XQ35  Q34 VBN Q3S VSS sg13_hv_nmos w=8u l=10u ng=16
XQ3S  Q3S TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

XQ41  VBQ VBN Q41 VSS sg13_hv_nmos w=16u l=10u ng=32
XQ42  Q41 VBN Q42 VSS sg13_hv_nmos w=16u l=10u ng=32
XQ43  Q42 VBN Q43 VSS sg13_hv_nmos w=16u l=10u ng=32
XQ44  Q43 VBN Q44 VSS sg13_hv_nmos w=16u l=10u ng=32
XQ45  Q44 VBN Q4S VSS sg13_hv_nmos w=16u l=10u ng=32
XQ4S  Q4S TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

.ends palwell_trim
