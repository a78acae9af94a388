* ------------------------------------------------------------------------------
* nterf_1.spice            nTERF flip-flop, captures on falling PC
* ------------------------------------------------------------------------------

.subckt nterf_1 D PC Q Q_N VDD VSS

* input inverters
XMN1 D_b D   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1 D_b D   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 D_p D_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 D_p D_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* sense pull-ups
XMPX X D_p VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMPY Y D_b VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1

* cross-coupled pair on PC, bulk on the substrate
XMNX X Y PC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNY Y X PC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* NAND latch, Q = NAND(X, Q_N)
XMP5 Q   X   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP6 Q   Q_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN5 Q   X   n1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN6 n1  Q_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* NAND latch, Q_N = NAND(Y, Q)
XMP7 Q_N Y   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP8 Q_N Q   VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN7 Q_N Y   n2  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN8 n2  Q   VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

.ends nterf_1
