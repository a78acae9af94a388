* ------------------------------------------------------------------------------
* pc_railbreak.spice       break in the PC ring rail
* ------------------------------------------------------------------------------

.subckt pc_railbreak iovdd iovss vdd vss

* the kit rails pass; the PC rail has no piece here

.ends pc_railbreak
