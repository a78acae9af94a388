# ------------------------------------------------------------------------------
# block.tcl                Magic helpers for VIRES block cells
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] row.tcl]

namespace eval block {
    variable name   ""
    variable outdir "build/mag"
}

proc block::start {cell} {
    variable name
    set name $cell
    snap internal
    load $cell -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# A kit device from its Magic generator, drawn into a cell of its own,
# placed with its centre at x y and flattened in place
proc block::device {generator parameters x y} {
    variable name
    variable outdir
    set part ${name}_$generator
    set parts [file join $outdir parts]
    file mkdir $parts
    load $part -silent
    erase *
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
    save [file join $parts $part]
    addpath $parts
    load $name
    box values $x $y $x $y
    getcell $part child 0 0 parent ll
    select cell ${part}_0
    flatten -doinplace ${part}_0
    select clear
    cellname delete $part
}

proc block::finish {width height} {
    variable name
    variable outdir
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass BLOCK
    row::save_view $outdir $name
}
