* ------------------------------------------------------------------------------
* pc_corner.spice          ring corner turning every rail and PC
* ------------------------------------------------------------------------------

.subckt pc_corner PC iovdd iovss vdd vss

* turned rails only, no devices

.ends pc_corner
