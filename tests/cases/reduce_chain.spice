* a resistor of three units in series with a tap port between the second and third, a unit of another
* width, Magic's floating body pieces, and the substrate piece of a capacitor held by a small resistor
.subckt chain A TAP B VSS
X0 A n1 VSS rhigh l=10u w=0.5u
X1 n1 n2 VSS rhigh l=10u w=0.5u
X2 n2 TAP VSS rhigh l=10u w=0.5u
X3 TAP n3 VSS rhigh l=10u w=0.5u
X4 n3 B VSS rhigh l=20u w=1u
X5 A G B VSS sg13_hv_nmos w=1u l=1u
X6 A VSS cap_cmim l=10u w=10u
X7 VSS VSS VSS rhigh l=10u w=0.5u
C0 n1 VSS 1f
C1 n2 VSS 2f
C2 n1 n2 0.5f
C3 body1 VSS 4f
C4 body1 A 0.25f
C5 A VSS 3f
C6 VSS A 1f
C7 sub A 2f
Rfloat0 body1 0 1e15
Rfloat1 sub 0 1e15
Rsubstrate sub 0 1m
.ends chain
