* test netlist in the form Magic extracts, with a second subcircuit whose capacitors must not count
.subckt other INP OUT
C0 INP OUT 1e-12
.ends other
.subckt core INP INN OUT VDD VSS
X0 dp INP s1 VDD sg13_hv_pmos w=1u l=1u
X1 OUT INN s1 VDD sg13_hv_pmos w=1u l=1u
X2 dp INP s2 VDD sg13_hv_pmos w=1u l=1u
X3 OUT INN s2 VDD sg13_hv_pmos w=1u l=1u
C0 INP OUT 1.5e-15
C1 OUT INP 0.5f
C2 INN OUT 3e-15
C3 dp OUT 3.25e-15
C4 s1 VDD 0.4e-15
C5 VDD s2 0.7e-15
C6 s1 VSS 1.2e-15
C7 s2 VSS
+ 0.9e-15
.ends core
