* ------------------------------------------------------------------------------
* pterf_2.spice            pTERF flip-flop with buffered outputs
* ------------------------------------------------------------------------------

.subckt pterf_2 D PC Q Q_N VDD VSS

* input inverters
XMN1  D_b     D       VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP1  D_b     D       VDD     VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2  D_p     D_b     VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2  D_p     D_b     VDD     VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* sense pull-downs
XMNX  X       D_b     VSS     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNY  Y       D_p     VSS     VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* cross-coupled pair on PC, bulk on the row well
XMPX  X       Y       PC      VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPY  Y       X       PC      VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* NOR latch, LATCH = NOR(Y, LATCH_N)
XMN5  LATCH   Y       VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN6  LATCH   LATCH_N VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP6  n1      LATCH_N VDD     VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP5  LATCH   Y       n1      VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* NOR latch, LATCH_N = NOR(X, LATCH)
XMN7  LATCH_N X       VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN8  LATCH_N LATCH   VSS     VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP8  n2      LATCH   VDD     VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP7  LATCH_N X       n2      VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* output inverters, each the only load of its latch node
XMN9  Q       LATCH_N VSS     VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP9  Q       LATCH_N VDD     VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XMN10 Q_N     LATCH   VSS     VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMP10 Q_N     LATCH   VDD     VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1

.ends pterf_2
