* sense devices of an nTERF cell, for the sizing tests; X7 is a PMOS on PC,
* which is no device of the nTERF pair
.subckt nterf_1 D PC Q Q_N VDD VSS
X4 PC y x VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X5 VDD d_p x VDD sg13_lv_pmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.6u l=0.13u pre_layout=0
X6 y x PC VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X9 y d_b VDD VDD sg13_lv_pmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.6u l=0.13u pre_layout=0
X7 PC q q_n VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X14 VSS D d_b VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
.ends nterf_1
