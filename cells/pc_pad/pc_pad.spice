* ------------------------------------------------------------------------------
* pc_pad.spice             PC pad on the sg13g2_io ring
* ------------------------------------------------------------------------------

.subckt pc_pad PC iovdd iovss vdd vss

* PC reaches the bond pad, the PC ring rail and the core unbuffered
XCLAMP PC vdd vss pc_clamp

.ends pc_pad
