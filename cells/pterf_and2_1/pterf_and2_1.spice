* ------------------------------------------------------------------------------
* pterf_and2_1.spice       pTERF flip-flop on a dual-rail AND
* ------------------------------------------------------------------------------

.subckt pterf_and2_1 at af bt bf PC Q Q_N VDD VSS

* dual-rail tree: Y falls when at and bt are true, X when af or bf is
XMNY1 Y       at      n3      VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNY2 n3      bt      VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMNX1 X       af      VSS     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNX2 X       bf      VSS     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* cross-coupled pair on PC, bulk on the row well
XMPX  X       Y       PC      VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPY  Y       X       PC      VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* NOR latch, Q = NOR(Y, Q_N)
XMN5  Q       Y       VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN6  Q       Q_N     VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP6  n1      Q_N     VDD     VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP5  Q       Y       n1      VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* NOR latch, Q_N = NOR(X, Q)
XMN7  Q_N     X       VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN8  Q_N     Q       VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP8  n2      Q       VDD     VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP7  Q_N     X       n2      VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

.ends pterf_and2_1
