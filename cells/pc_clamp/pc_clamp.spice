* ------------------------------------------------------------------------------
* pc_clamp.spice           PC clamp to both core rails
* ------------------------------------------------------------------------------

.subckt pc_clamp PC VDD VSS

* p+ in n-well to VDD, for PC above VDD
XD1 PC VDD dpantenna w=62u l=80u

* gate-grounded NMOS to VSS, for PC below VSS
XMN1 PC VSS VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 m=1

.ends pc_clamp
