# ------------------------------------------------------------------------------
# pc_corner.tcl            ring corner turning every rail and PC
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes pc_corner.mag.
# Every coordinate is in um. The cell sits in the die's lower left corner:
# its right side meets the lower row of pads, its top side the left column,
# and x = 0 and y = 0 are the die edges. A band at a to b um from the die edge
# runs in from the right side and leaves at the top side at the same a to b.

source [file join [file dirname [info script]] .. .. layout ring.tcl]

ring::start pc_corner 180.0

# ------------------------------------------------------------------------------
# Turned bands
# ------------------------------------------------------------------------------

# Each band edge at e um from the die edges turns on the line
# x + y = reach + e * sqrt(2), so every band edge lies on one family of
# concentric octagons and keeps its width and spacing through the turn. A
# reach of 105 um keeps the innermost edge (178 um) inside the cell and
# the outer bands well clear of the die corner.
namespace eval corner {
    variable reach 105.0
}

proc corner::diagonal {edge round} {
    variable reach
    set line [expr {($reach + $edge * sqrt(2.0)) * 100}]
    return [expr {($round eq "up" ? ceil($line) : floor($line)) / 100.0}]
}

# Outer diagonals are rounded up and inner ones down, onto the 10 nm grid,
# so that a turn is at most 10 nm narrower than its straight run and never
# closer to its neighbours.
proc corner::turn {layer bottom top} {
    set outer [diagonal $bottom up]
    set inner [diagonal $top down]
    polygon $layer \
        [expr {$outer - $bottom}] $bottom   180.0 $bottom   180.0 $top \
        [expr {$inner - $top}] $top   $top [expr {$inner - $top}] \
        $top 180.0   $bottom 180.0   $bottom [expr {$outer - $bottom}]
}

set bands [concat $ring::rails $ring::pcrail]
foreach {net layer bottom top} $bands {
    corner::turn $layer $bottom $top
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# One label for each band and layer on the lower row's arm, where every band
# has its full width (x above 172.2 um). Each layer's label takes its own
# column, because labels on one spot of several layers defeat port make.
# As in the kit's corner, no via joins the layers of a band; the cells beside
# the corner do.
set columns {m4 172.6 m5 174.0 m3 175.4 m6 176.8 m7 178.2}
foreach {net layer bottom top} $bands {
    set x1     [dict get $columns $layer]
    set height [expr {$top - $bottom}]
    box values $x1 [ring::rounded [expr {$bottom + 0.55 * $height}]] \
        [expr {$x1 + 0.8}] [ring::rounded [expr {$top - 0.10 * $height}]]
    label $net c $layer
    select area label
    port make
    port class inout
    port use [ring::usage $net]
    select clear
}

# ------------------------------------------------------------------------------
# Abstract and save
# ------------------------------------------------------------------------------

ring::finish "PAD SPACER" sg13g2_cornerSite
