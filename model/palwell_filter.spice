* palwell_filter: behavioural biquad, three palwell_gm models on the two integrating capacitors
* the .model cards palwell_gm_t (tails on VBT) and palwell_gm_q (tail on VBQ) and the parameters c1 and c2
* come from a model bench run; there is no PD pin, so the model stands for normal operation only
.subckt palwell_filter VIN OUTF V1
NGM1 VIN  OUTF V1   V1 OUTF palwell_gm_t
NGM2 V1   OUTF OUTF V1 OUTF palwell_gm_t
NGM3 OUTF V1   V1   V1 OUTF palwell_gm_q
C1   V1   0 {c1}
C2   OUTF 0 {c2}
.ends palwell_filter
