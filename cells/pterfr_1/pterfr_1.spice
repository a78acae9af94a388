* ------------------------------------------------------------------------------
* pterfr_1.spice           pTERF flip-flop with synchronous reset
* ------------------------------------------------------------------------------

.subckt pterfr_1 D RESET_B PC Q Q_N VDD VSS

* input inverters; the first NMOS is the narrowest device, so that the
* reset PMOS lifts D_b against it while D is high
XMN1 D_b D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP1 D_b D   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 D_p D_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 D_p D_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* reset, D_b held high while RESET_B is low
XMPR D_b RESET_B VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1

* sense pull-downs
XMNX X D_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNY Y D_p VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* cross-coupled pair on PC, bulk on the row well
XMPX X Y PC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPY Y X PC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* NOR latch, Q = NOR(Y, Q_N)
XMN5 Q   Y   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN6 Q   Q_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP6 n1  Q_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP5 Q   Y   n1  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* NOR latch, Q_N = NOR(X, Q)
XMN7 Q_N X   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN8 Q_N Q   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP8 n2  Q   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP7 Q_N X   n2  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

.ends pterfr_1
