* test netlist for the test cell of two pairs, ports INP and INN
.subckt pairs INP INN
X0 d1 INP s1 w sg13_hv_pmos w=1u l=1u
X1 d2 INN s1 w sg13_hv_pmos w=1u l=1u
X2 d3 INP s2 w sg13_hv_pmos w=1u l=1u
X3 d4 INN s2 w sg13_hv_pmos w=1u l=1u
C0 INP d1 2e-15
C1 INN d1 0.25e-15
C2 s1 w 1e-15
.ends pairs
