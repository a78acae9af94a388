# ------------------------------------------------------------------------------
# row.tcl                  Magic helpers for VIRES row cells
# ------------------------------------------------------------------------------

namespace eval row {
    variable height 3.78
    variable site   0.48
    variable width  0
    variable name   ""
    variable outdir "build/mag"
}

# ------------------------------------------------------------------------------
# Cell set-up
# ------------------------------------------------------------------------------

proc row::start {cell sites} {
    variable width
    variable name
    variable site
    set name  $cell
    set width [expr {$sites * $site}]
    snap internal
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

proc row::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Poly pad with its contact; x y is the lower-left corner of the 0.16 um cut.
proc row::polycontact {x y} {
    rect poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect pc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

# The n-well and the taps reach past the cell sides as in sg13g2_stdcell, so
# that wells and implants merge with any neighbour. Taps are drawn as nsd and
# psd: Magic's ntap and ptap types add nBuLay in the GDS.
proc row::frame {} {
    variable width
    rect nwell -0.24 1.75 [expr {$width + 0.24}] 4.17
    rect nsd   0.00 3.63 $width 3.93
    rect psd   0.00 -0.15 $width 0.15
    for {set x 0.16} {$x + 0.16 < $width} {set x [expr {$x + 0.48}]} {
        rect nsc $x 3.70 [expr {$x + 0.16}] 3.86
        rect psc $x -0.08 [expr {$x + 0.16}] 0.08
    }
    rect m1 0.00 -0.22 $width 0.22
    rect m1 0.00 3.56 $width 4.00
}

# PC runs on its own Metal2 track across the full width and is the cell's
# only pin on Metal2.
proc row::pctrack {} {
    variable width
    rect m2 0.00 1.74 $width 2.04
    pin PC m2 0.00 1.74 $width 2.04 input clock
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

proc row::pin {pin layer x1 y1 x2 y2 direction use} {
    box values $x1 $y1 $x2 $y2
    label $pin c $layer
    select area label
    port make
    port class $direction
    port use $use
    if {$use eq "clock"} {
        port shape abutment
    }
    select clear
}

proc row::rails {} {
    variable width
    foreach {pin y1 y2 use} [list VDD 3.56 4.00 power VSS -0.22 0.22 ground] {
        box values 0 $y1 $width $y2
        label $pin c m1
        select area label
        port make
        port class inout
        port use $use
        port shape abutment
        select clear
    }
}

# ------------------------------------------------------------------------------
# Abstract and save
# ------------------------------------------------------------------------------

proc row::finish {} {
    variable width
    variable height
    variable name
    variable outdir
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    save_view $outdir $name
}

# Saves the edit cell as folder/name.mag. Magic stamps the save time into
# the file; a fixed stamp keeps the committed view equal to a rebuilt one.
proc row::save_view {folder name} {
    file mkdir $folder
    set path [file join $folder $name.mag]
    save $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
