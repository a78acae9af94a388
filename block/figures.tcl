# ------------------------------------------------------------------------------
# figures.tcl              Size, cells and area of the routed block
# ------------------------------------------------------------------------------

set repo [file dirname [file dirname [file normalize [info script]]]]
set odb  [file join $repo build block 6_final.odb]
if {[info exists ::env(BLOCK_ODB)] && $::env(BLOCK_ODB) ne ""} {
    set odb $::env(BLOCK_ODB)
}
if {![file readable $odb]} {
    puts "figures: FAIL: cannot read $odb"
    exit 1
}
read_db $odb

set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]

proc microns {value} {
    return [expr {$value / $::units}]
}

# ------------------------------------------------------------------------------
# Instances by kind
# ------------------------------------------------------------------------------

# Inserted cells keep the prefixes that the flow gives them
set kinds {flip-flop hold port repair logic fill}
foreach kind $kinds {
    set count($kind) 0
    set area($kind) 0.0
}
set flop_cells {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {[regexp {^[pn]terf} $name]} {
        set kind flip-flop
        dict incr flop_cells $name
    } elseif {[string match sg13g2_fill_* $name]} {
        set kind fill
    } elseif {[string match hold* [$inst getName]]} {
        set kind hold
    } elseif {[regexp {^(input|output)\d} [$inst getName]]} {
        set kind port
    } elseif {[regexp {^(place|rebuffer|split|clone|wire)\d} [$inst getName]]} {
        set kind repair
    } else {
        set kind logic
    }
    incr count($kind)
    set area($kind) [expr {$area($kind) + [microns [$master getWidth]] * [microns [$master getHeight]]}]
}

set die  [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set with_hold 0.0
foreach kind {flip-flop hold port repair logic} {
    incr cells $count($kind)
    set with_hold [expr {$with_hold + $area($kind)}]
}
set without_hold [expr {$with_hold - $area(hold)}]

puts [format "figures: %-28s %.2f x %.2f um" die \
    [microns [$die dx]] [microns [$die dy]]]
puts [format "figures: %-28s %.2f x %.2f um, %d rows" core \
    [microns [$core dx]] [microns [$core dy]] [llength [$block getRows]]]
puts [format "figures: %-28s %d" "cells without fill" $cells]
puts [format "figures: %-28s %d" flip-flops $count(flip-flop)]
foreach cell [lsort [dict keys $flop_cells]] {
    puts [format "figures: %-28s %d" "flip-flop $cell" [dict get $flop_cells $cell]]
}
puts [format "figures: %-28s %d" "hold buffers" $count(hold)]
puts [format "figures: %-28s %d" "port buffers" $count(port)]
puts [format "figures: %-28s %d" "repair buffers" $count(repair)]
puts [format "figures: %-28s %d" "synthesized logic cells" $count(logic)]
puts [format "figures: %-28s %d" "fill cells" $count(fill)]
puts [format "figures: %-28s %.1f um2" "cell area with hold buffers" $with_hold]
puts [format "figures: %-28s %.1f um2" "cell area without them" $without_hold]
puts [format "figures: %-28s %.1f%%" "core utilization" \
    [expr {100.0 * $with_hold / ([microns [$core dx]] * [microns [$core dy]])}]]

# Masters of the hold buffers
set masters {}
foreach inst [$block getInsts] {
    if {[string match hold* [$inst getName]]} {
        dict incr masters [[$inst getMaster] getName]
    }
}
dict for {name number} $masters {
    puts [format "figures: %-28s %d" "hold buffer $name" $number]
}
exit 0
