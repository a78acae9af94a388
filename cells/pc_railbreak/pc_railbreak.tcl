# ------------------------------------------------------------------------------
# pc_railbreak.tcl         break in the PC ring rail
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes
# pc_railbreak.mag. Every coordinate is in um, cell origin at the lower left,
# y = 0 at the die edge.

source [file join [file dirname [info script]] .. .. layout ring.tcl]

ring::start pc_railbreak 5.0

# Every kit rail passes. The PC rail has no piece here, so the neighbours'
# PC rails end at the cell sides, 5 um apart, clear of TM1.b and with no
# short stubs to meet the minimum area. No tap stripes, as in pc_pad.
ring::rails 5.0 0 0

ring::finish "PAD SPACER"
