# ------------------------------------------------------------------------------
# pc_clamp.tcl             pc_clamp layout, a block of two clamp devices
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes pc_clamp.mag.
# Every coordinate is in um on the 5 nm grid, cell origin at the lower left.

source [file join [file dirname [info script]] .. .. layout block.tcl]

block::start pc_clamp

# Diode centre, and the NMOS strip: 20 fingers of 2 um at a 0.51 pitch
set centre_x   37.00
set centre_y   47.00
set nmos_x     31.75
set nmos_y     5.00
set fingers    20
set pitch      0.51

# ------------------------------------------------------------------------------
# p+ diode in n-well, PC to VDD
# ------------------------------------------------------------------------------

# The generator draws the anode with its contact array and Metal1 plate,
# and the n+ ring that ties the well, with a Metal1 ring over it.
block::device dpantenna {w 70 l 70 doports 0 vias 0} $centre_x $centre_y

# The anode plate is cut into three strips under the 30 um slit width and
# kept 0.6 from the ring, as wide Metal1 must be (Slt.c.M1, M1.f). Contacts
# are cleared 0.3 inside each new edge, so that every cut keeps its Metal1
# endcap.
set plate   34.68
set strips  {2.32 24.80 25.80 48.20 49.20 71.68}
set bottom  [expr {$centre_y - $plate}]
set top     [expr {$centre_y + $plate}]
set inner   [expr {$plate - 0.30}]
foreach {x1 y1 x2 y2} [list \
    [expr {$centre_x - 35.10}] [expr {$centre_y - 35.10}] [expr {$centre_x + 35.10}] [expr {$centre_y - $inner}] \
    [expr {$centre_x - 35.10}] [expr {$centre_y + $inner}] [expr {$centre_x + 35.10}] [expr {$centre_y + 35.10}] \
    [expr {$centre_x - 35.10}] $bottom [expr {$centre_x - $inner}] $top \
    [expr {$centre_x + $inner}] $bottom [expr {$centre_x + 35.10}] $top \
    [expr {[lindex $strips 1] - 0.30}] $bottom [expr {[lindex $strips 2] + 0.30}] $top \
    [expr {[lindex $strips 3] - 0.30}] $bottom [expr {[lindex $strips 4] + 0.30}] $top] {
    box values $x1 $y1 $x2 $y2
    erase m1
}
foreach {x1 x2} $strips {
    row::rect m1 $x1 $bottom $x2 $top
}

# VDD ring widened outwards, so that the well current spreads along it
foreach {x1 y1 x2 y2} {
    0.56  10.56 73.44 11.56
    0.56  82.44 73.44 83.44
    0.56  10.56 1.56  83.44
    72.44 10.56 73.44 83.44
} {
    row::rect m1 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Gate-grounded NMOS, PC to VSS
# ------------------------------------------------------------------------------

set nmos_right [expr {$nmos_x + $fingers * $pitch + 0.30}]
row::rect ndiff $nmos_x $nmos_y $nmos_right [expr {$nmos_y + 2.00}]

# gates, and the poly bar below that joins them
for {set finger 0} {$finger < $fingers} {incr finger} {
    set x [expr {$nmos_x + 0.34 + $finger * $pitch}]
    row::rect poly $x [expr {$nmos_y - 0.71}] [expr {$x + 0.13}] [expr {$nmos_y + 2.18}]
}
row::rect poly 30.88 [expr {$nmos_y - 0.71}] [expr {$nmos_right - 0.25}] [expr {$nmos_y - 0.55}]

# The gates reach VSS through this contact alone.
row::polycontact 30.95 [expr {$nmos_y - 0.70}]

# source and drain columns: even ones on VSS, odd ones on PC
for {set column 0} {$column <= $fingers} {incr column} {
    set x [expr {$nmos_x + 0.07 + $column * $pitch}]
    for {set row 0} {$row < 6} {incr row} {
        set y [expr {$nmos_y + 0.07 + $row * 0.34}]
        row::rect ndc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    if {$column % 2 == 0} {
        row::rect m1 $x 3.00 [expr {$x + 0.16}] [expr {$nmos_y + 1.98}]
    } else {
        row::rect m1 $x [expr {$nmos_y + 0.02}] [expr {$x + 0.16}] 7.50
    }
}

# gate contact down to the VSS bus
row::rect m1 30.90 3.00 31.16 [expr {$nmos_y - 0.48}]

# ------------------------------------------------------------------------------
# Substrate tie under the VSS bus
# ------------------------------------------------------------------------------

row::rect psd 30.50 1.60 43.50 2.40
for {set x 30.70} {$x + 0.16 < 43.40} {set x [expr {$x + 0.36}]} {
    row::rect psc $x 1.92 [expr {$x + 0.16}] 2.08
}

# ------------------------------------------------------------------------------
# Buses and straps
# ------------------------------------------------------------------------------

# VSS
row::rect m1   30.50 1.00 43.50 3.00
row::rect via1 30.70 1.20 43.30 2.80
row::rect m2   30.50 1.00 43.50 3.00

# PC from the drains up to the anode plate
row::rect m1   $nmos_x 7.50 $nmos_right 9.50
row::rect via1 [expr {$nmos_x + 0.20}] 7.70 [expr {$nmos_right - 0.20}] 9.30
row::rect m2   $nmos_x 7.50 $nmos_right 16.00
foreach {x1 x2} $strips {
    row::rect via1 [expr {$x1 + 0.30}] 16.00 [expr {$x2 - 0.30}] 78.00
    row::rect m2   $x1 14.00 $x2 80.00
}
row::rect m2   [lindex $strips 0] 14.00 [lindex $strips end] 15.60

# VDD along the top of the ring
row::rect via1 2.00 82.64 72.00 83.24
row::rect m2   0.56 82.44 73.44 83.44

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

row::pin PC  m2 25.80 14.00 48.20 80.00 inout signal
row::pin VDD m2 0.56  82.44 73.44 83.44 inout power
row::pin VSS m2 30.50 1.00  43.50 3.00  inout ground

block::finish 74.00 84.00
