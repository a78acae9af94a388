* cells of the slice circuit tests
.subckt flop D PC Q Q_N VDD VSS
.ends flop
.subckt buffer X A VDD VSS
.ends buffer
.subckt continued D PC
+ Q Q_N VDD VSS
.ends continued
.subckt no_output D PC VDD VSS
.ends no_output
.subckt two_inputs D A PC Q VDD VSS
.ends two_inputs
.subckt enable D EN PC Q VDD VSS
.ends enable
.subckt latch Q D G VDD VSS
.ends latch
