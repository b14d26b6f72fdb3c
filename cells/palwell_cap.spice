* palwell_cap
.subckt palwell_cap PLUS MINUS
* 5 pF at 1.5 fF/um2, top plate first
XC PLUS MINUS cap_cmim w=57.7u l=57.7u
.ends palwell_cap
