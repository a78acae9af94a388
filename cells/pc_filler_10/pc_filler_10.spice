* ------------------------------------------------------------------------------
* pc_filler_10.spice       10 um filler of the sg13g2_io ring
* ------------------------------------------------------------------------------

.subckt pc_filler_10 PC iovdd iovss vdd vss

* rails only, no devices

.ends pc_filler_10
