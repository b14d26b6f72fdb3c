* three fingers on one plate, one of them drawn the other way round, a series finger and two dummies
.subckt plate D G S VSS
X0 D G S VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=10u pre_layout=0
X1 S G D VSS sg13_hv_nmos ad=0.3p pd=3u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X2 D G S VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=10u pre_layout=0
X3 S G n1 VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X4 G G G VSS sg13_hv_nmos ad=0.17p pd=1.68u as=6p ps=50u w=0.5u l=10u pre_layout=0
X5 G G G VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=10u pre_layout=0
X6 D G S VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=5u pre_layout=0
X7 D n1 S VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
X8 D S VSS rhigh w=0.5u l=10u
C0 D S 1.5f
.ends plate
