* ports of both cells, for the stand-in simulator
.subckt pc_clamp PC VDD VSS
.ends pc_clamp
.subckt pc_pad PC iovdd iovss vdd vss
.ends pc_pad
