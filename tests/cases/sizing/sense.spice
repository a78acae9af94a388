* sense devices of a pTERF cell, for the sizing tests
.subckt pterf_1 D PC Q Q_N VDD VSS
X4 PC y x VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X5 VSS d_b x VSS sg13_lv_nmos ad=65.99999f pd=0.74u as=0.111p ps=1.34u w=0.3u l=0.13u pre_layout=0
X6 y x PC VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X9 y d_p VSS VSS sg13_lv_nmos ad=0.111p pd=1.34u as=65.99999f ps=0.74u w=0.3u l=0.13u pre_layout=0
X14 VSS D d_b VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw14 PC x 8.978e-17
.ends pterf_1
