* a finger with no width
.subckt plate D G S VSS
X0 D G S VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.2p ps=2u l=10u pre_layout=0
X1 D G S VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.2p ps=2u w=0.5u l=10u pre_layout=0
.ends plate
