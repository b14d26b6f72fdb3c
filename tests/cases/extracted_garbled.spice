* test netlist with a capacitor value that is no number
.subckt core INP INN OUT VDD VSS
X0 dp INP s1 VDD sg13_hv_pmos w=1u l=1u
C0 INP OUT 1.5e-15
C1 INN OUT three
.ends core
