# ------------------------------------------------------------------------------
# pc_filler_1.tcl          1 um filler of the sg13g2_io ring
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes
# pc_filler_1.mag. Every coordinate is in um, cell origin at the lower left,
# y = 0 at the die edge.

source [file join [file dirname [info script]] .. .. layout ring.tcl]

ring::start pc_filler_1 1.0

# Rails and the PC rail but no tap stripes: the kit ties its p-taps to
# iovss and to vss, and the substrate would join the two grounds.
ring::rails 1.0 1 0

# The kit's cells draw their n-wells 0.24 to 0.62 um past their sides, so a
# sg13g2_Filler200 and another kit cell on either side of this cell would
# leave a 0.14 um gap (NW.b1). Full-width n-well bands close it.
foreach {y1 y2} $ring::wells {
    ring::rect nwell 0.0 $y1 1.0 $y2
}

ring::finish "PAD SPACER"
