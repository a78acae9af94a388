* ------------------------------------------------------------------------------
* pin_charge.spice         TERF ports on known capacitors and a load
* ------------------------------------------------------------------------------

* rvdd draws 1.44 uW from VDD at 1.20 V. Q and Q_N are tied down so that
* no node floats.
.subckt pterf_1 D PC Q Q_N VDD VSS
cd   D   VSS 2f
cpc  PC  VSS 3f
rvdd VDD VSS 1meg
rq   Q   VSS 1g
rqn  Q_N VSS 1g
.ends

.subckt nterf_1 D PC Q Q_N VDD VSS
cd   D   VSS 4f
cpc  PC  VSS 5f
rvdd VDD VSS 1meg
rq   Q   VSS 1g
rqn  Q_N VSS 1g
.ends
