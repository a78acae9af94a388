# ------------------------------------------------------------------------------
# pc_pad.tcl               pc_pad layout on the sg13g2_io ring
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole after pc_clamp.mag is
# built; writes pc_pad.mag. Every coordinate is in um, cell origin at the
# lower left, y = 0 at the die edge.

source [file join [file dirname [info script]] .. .. layout ring.tcl]

ring::start pc_pad 80.0

# The pad carries the rails and the PC rail but no tap stripes: the kit
# ties its stripes to iovss and to vss, which would join the two grounds
# through the substrate, and the clamp ties the substrate to vss itself.
ring::rails 80.0 1 0

# Metal2 columns near both sides join the separate iovdd and iovss bands,
# as the kit's pads join them inside
foreach {iovdd iovss} {1.00 2.40 77.00 78.40} {
    row::rect m2 $iovdd 66.00 [expr {$iovdd + 0.60}] 119.00
    foreach {y1 y2} {66.10 91.40 93.60 118.90} {
        row::rect via2 $iovdd $y1 [expr {$iovdd + 0.60}] $y2
    }
    row::rect m2 $iovss 7.00 [expr {$iovss + 0.60}] 134.00
    foreach {y1 y2} {7.10 32.40 34.60 59.90 126.10 133.90} {
        row::rect via2 $iovss $y1 [expr {$iovss + 0.60}] $y2
    }
}

# ------------------------------------------------------------------------------
# Clamp
# ------------------------------------------------------------------------------

set clamp_x 7.00
set clamp_y 66.00
addpath build/mag
box values $clamp_x $clamp_y $clamp_x $clamp_y
getcell pc_clamp child 0 0 parent ll

# Clamp pins in pad coordinates
set vss_bus   [list [expr {$clamp_x + 26.50}] [expr {$clamp_y + 1.00}] [expr {$clamp_x + 39.50}] [expr {$clamp_y + 3.00}]]
set vdd_strip [list [expr {$clamp_x + 0.56}] [expr {$clamp_y + 92.44}] [expr {$clamp_x + 65.44}] [expr {$clamp_y + 93.44}]]
set pc_right  [list [expr {$clamp_x + 43.89}] [expr {$clamp_y + 14.02}] [expr {$clamp_x + 63.68}] [expr {$clamp_y + 89.68}]]

# ------------------------------------------------------------------------------
# Bond pad connection
# ------------------------------------------------------------------------------

# As on the kit's pads, PC reaches the outer edge on every metal from
# Metal2 to TopMetal2, where the die's pad script places the bond pad.
foreach layer {m2 m3 m4 m5 m6 m7} {
    row::rect $layer 5.00 0.00 75.00 3.00
}
foreach {via inset} {via2 0.30 via3 0.30 via4 0.30 via5 0.60 via6 0.00} {
    row::rect $via [expr {5.00 + 2.00}] [expr {0.00 + $inset}] [expr {75.00 - 2.00}] [expr {3.00 - $inset}]
}

# PC on Metal2 from the edge up to the clamp's right anode strip
row::rect m2 52.00 0.00 68.00 [expr {$clamp_y + 15.00}]

# ------------------------------------------------------------------------------
# PC ring rail
# ------------------------------------------------------------------------------

foreach {x1 x2} [list [lindex $pc_right 0] [lindex $pc_right 2]] {
    row::rect via2 [expr {$x1 + 0.30}] 120.30 [expr {$x2 - 0.30}] 124.70
}

# ------------------------------------------------------------------------------
# Core-side PC pin
# ------------------------------------------------------------------------------

# A lane beside the clamp takes PC past its VDD strip to the core edge,
# where a via stack rises above the Metal3 to Metal5 bands to a TopMetal1
# pin set into a notch of the vss band (TM1.b 1.64 um).
row::rect m2 [lindex $pc_right 2] 100.00 75.50 102.00
row::rect m2 73.00 100.00 75.50 179.95
foreach layer {m3 m4 m5} {
    row::rect $layer 72.70 178.25 75.80 179.95
}
row::rect via2 73.30 178.45 75.20 179.75
row::rect via3 73.30 178.45 75.20 179.75
row::rect via4 73.30 178.45 75.20 179.75

box values 70.36 174.36 77.64 178.00
erase m6
row::rect m6 72.00 176.00 76.00 180.00
row::rect via5 73.59 178.79 74.21 179.41

# ------------------------------------------------------------------------------
# Supplies of the clamp
# ------------------------------------------------------------------------------

# vdd up into its Metal3 band
row::rect m2 20.00 [lindex $vdd_strip 1] 60.00 163.00
row::rect via2 20.30 160.30 59.70 162.70

# vss along a lane on the left up into its Metal3 band
row::rect m2 4.50 [lindex $vss_bus 1] [lindex $vss_bus 0] [lindex $vss_bus 3]
row::rect m2 4.50 [lindex $vss_bus 1] 6.50 157.00
row::rect via2 4.70 140.30 6.30 156.70

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

foreach layer {m2 m7} {
    box values 30.00 0.50 50.00 2.50
    label PC c $layer
    select area label
    port make
    port class inout
    port use signal
    select clear
}
box values 72.00 176.00 76.00 180.00
label PC c m6
select area label
port make
port class inout
port use signal
select clear

ring::finish "PAD INOUT"
