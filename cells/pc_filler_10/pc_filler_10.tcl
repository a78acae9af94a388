# ------------------------------------------------------------------------------
# pc_filler_10.tcl         10 um filler of the sg13g2_io ring
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes
# pc_filler_10.mag. Every coordinate is in um, cell origin at the lower left,
# y = 0 at the die edge.

source [file join [file dirname [info script]] .. .. layout ring.tcl]

ring::start pc_filler_10 10.0

# Rails and the PC rail but no tap stripes: the kit ties its p-taps to
# iovss and to vss, and the substrate would join the two grounds.
ring::rails 10.0 1 0

ring::finish "PAD SPACER"
