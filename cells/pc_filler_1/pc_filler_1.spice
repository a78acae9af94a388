* ------------------------------------------------------------------------------
* pc_filler_1.spice        1 um filler of the sg13g2_io ring
* ------------------------------------------------------------------------------

.subckt pc_filler_1 PC iovdd iovss vdd vss

* rails only, no devices

.ends pc_filler_1
