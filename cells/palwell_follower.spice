* palwell_follower
.subckt palwell_follower IN OUT VBF PD VDD VSS

* SOURCE FOLLOWER
* 4/1 um with its well on OUT, so there is no body effect and the shift is one |Vgs|
XPF   VSS IN OUT OUT sg13_hv_pmos w=4u l=1u ng=1
* five VBF segments in parallel: 500 nA, enough to slew 2 pF at 0.25 V/us
XPSA  VDD VBF PS  VDD sg13_hv_pmos w=5u l=10u ng=5
XPSB  PS  VBF OUT VDD sg13_hv_pmos w=5u l=10u ng=5

* POWER-DOWN
* output held near VSS while VBF holds the source off
XPDO  OUT PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends palwell_follower
