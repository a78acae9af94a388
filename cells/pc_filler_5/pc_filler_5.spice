* ------------------------------------------------------------------------------
* pc_filler_5.spice        5 um filler of the sg13g2_io ring
* ------------------------------------------------------------------------------

.subckt pc_filler_5 PC iovdd iovss vdd vss

* rails only, no devices

.ends pc_filler_5
