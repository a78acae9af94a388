# ------------------------------------------------------------------------------
# pc_clamp.tcl             pc_clamp layout, a block of two clamp devices
# ------------------------------------------------------------------------------
#
# Run by layout/mag.tcl inside magic -dnull -noconsole; writes pc_clamp.mag.
# Every coordinate is in um on the 5 nm grid, cell origin at the lower left.

source [file join [file dirname [info script]] .. .. layout block.tcl]

block::start pc_clamp

# Diode anode 62 x 80 um about its centre, and the NMOS strip: 20 fingers
# of 2 um at a 0.51 pitch
set half_x     31.00
set half_y     40.00
set centre_x   33.00
set centre_y   52.00
set nmos_x     27.75
set nmos_y     5.00
set fingers    20
set pitch      0.51
set width      [expr {2 * $half_x + 4.00}]
set height     [expr {$centre_y + $half_y + 2.00}]

# ------------------------------------------------------------------------------
# p+ diode in n-well, PC to VDD
# ------------------------------------------------------------------------------

# The generator draws the anode with its contact array and Metal1 plate,
# and the n+ ring that ties the well, with a Metal1 ring over it.
block::device dpantenna [list w [expr {2 * $half_x}] l [expr {2 * $half_y}] doports 0 vias 0] $centre_x $centre_y

# The anode plate is cut into three strips under the 30 um slit width and
# kept 0.6 from the ring, as wide Metal1 must be (Slt.c.M1, M1.f). Contacts
# are cleared 0.3 inside each new edge, so that every cut keeps its Metal1
# endcap.
set left    [expr {$centre_x - $half_x + 0.32}]
set right   [expr {$centre_x + $half_x - 0.32}]
set bottom  [expr {$centre_y - $half_y + 0.32}]
set top     [expr {$centre_y + $half_y - 0.32}]
set strip   [expr {($right - $left - 2.00) / 3}]
set strips  {}
for {set index 0} {$index < 3} {incr index} {
    set x1 [expr {$left + $index * ($strip + 1.00)}]
    lappend strips $x1 [expr {$x1 + $strip}]
}
set ring_x  [expr {$half_x + 0.10}]
set ring_y  [expr {$half_y + 0.10}]
foreach {x1 y1 x2 y2} [list \
    [expr {$centre_x - $ring_x}] [expr {$centre_y - $ring_y}] [expr {$centre_x + $ring_x}] [expr {$bottom + 0.30}] \
    [expr {$centre_x - $ring_x}] [expr {$top - 0.30}] [expr {$centre_x + $ring_x}] [expr {$centre_y + $ring_y}] \
    [expr {$centre_x - $ring_x}] $bottom [expr {$left + 0.30}] $top \
    [expr {$right - 0.30}] $bottom [expr {$centre_x + $ring_x}] $top \
    [expr {[lindex $strips 1] - 0.30}] $bottom [expr {[lindex $strips 2] + 0.30}] $top \
    [expr {[lindex $strips 3] - 0.30}] $bottom [expr {[lindex $strips 4] + 0.30}] $top] {
    box values $x1 $y1 $x2 $y2
    erase m1
}
foreach {x1 x2} $strips {
    row::rect m1 $x1 $bottom $x2 $top
}

# VDD ring widened outwards, so that the well current spreads along it
set frame_bottom [expr {$centre_y - $half_y - 1.44}]
set frame_top    [expr {$centre_y + $half_y + 1.44}]
foreach {x1 y1 x2 y2} [list \
    0.56 $frame_bottom [expr {$width - 0.56}] [expr {$frame_bottom + 1.00}] \
    0.56 [expr {$frame_top - 1.00}] [expr {$width - 0.56}] $frame_top \
    0.56 $frame_bottom 1.56 $frame_top \
    [expr {$width - 1.56}] $frame_bottom [expr {$width - 0.56}] $frame_top] {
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
row::rect poly [expr {$nmos_x - 0.87}] [expr {$nmos_y - 0.71}] [expr {$nmos_right - 0.25}] [expr {$nmos_y - 0.55}]

# The gates reach VSS through this contact alone.
row::polycontact [expr {$nmos_x - 0.80}] [expr {$nmos_y - 0.70}]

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
row::rect m1 [expr {$nmos_x - 0.85}] 3.00 [expr {$nmos_x - 0.59}] [expr {$nmos_y - 0.48}]

# ------------------------------------------------------------------------------
# Substrate tie under the VSS bus
# ------------------------------------------------------------------------------

set bus_left  [expr {$nmos_x - 1.25}]
set bus_right [expr {$nmos_right + 1.25}]
row::rect psd $bus_left 1.60 $bus_right 2.40
for {set x [expr {$bus_left + 0.20}]} {$x + 0.16 < $bus_right - 0.10} {set x [expr {$x + 0.36}]} {
    row::rect psc $x 1.92 [expr {$x + 0.16}] 2.08
}

# ------------------------------------------------------------------------------
# Buses and straps
# ------------------------------------------------------------------------------

# VSS
row::rect m1   $bus_left 1.00 $bus_right 3.00
row::rect via1 [expr {$bus_left + 0.20}] 1.20 [expr {$bus_right - 0.20}] 2.80
row::rect m2   $bus_left 1.00 $bus_right 3.00

# PC from the drains up to the anode strips
row::rect m1   $nmos_x 7.50 $nmos_right 9.50
row::rect via1 [expr {$nmos_x + 0.20}] 7.70 [expr {$nmos_right - 0.20}] 9.30
row::rect m2   $nmos_x 7.50 $nmos_right [expr {$bottom + 2.00}]
foreach {x1 x2} $strips {
    row::rect via1 [expr {$x1 + 0.30}] [expr {$bottom + 2.00}] [expr {$x2 - 0.30}] [expr {$top - 2.00}]
    row::rect m2   $x1 [expr {$bottom + 1.70}] $x2 [expr {$top - 1.70}]
}
row::rect m2   [lindex $strips 0] [expr {$bottom + 1.70}] [lindex $strips end] [expr {$bottom + 3.30}]

# VDD along the top of the ring
row::rect via1 2.00 [expr {$frame_top - 0.80}] [expr {$width - 2.00}] [expr {$frame_top - 0.20}]
row::rect m2   0.56 [expr {$frame_top - 1.00}] [expr {$width - 0.56}] $frame_top

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

row::pin PC  m2 [lindex $strips 2] [expr {$bottom + 1.70}] [lindex $strips 3] [expr {$top - 1.70}] inout signal
row::pin VDD m2 0.56 [expr {$frame_top - 1.00}] [expr {$width - 0.56}] $frame_top inout power
row::pin VSS m2 $bus_left 1.00 $bus_right 3.00 inout ground

block::finish $width $height
