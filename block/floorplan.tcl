# ------------------------------------------------------------------------------
# floorplan.tcl            Flip-flop bands in PC rows
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

# Row index, counted from the bottom of the core, and its flip-flops. Each
# pterf_1 sits beside the nterf_1 that it feeds.
set bands {
    2  {lfsr_0 lfsr_hold_0 lfsr_1 lfsr_hold_1 lfsr_2 lfsr_hold_2 lfsr_3 lfsr_hold_3}
    5  {lfsr_4 lfsr_hold_4 lfsr_5 lfsr_hold_5 lfsr_6 lfsr_hold_6 lfsr_7 lfsr_hold_7}
    9  {misr_0 misr_hold_0 misr_1 misr_hold_1 misr_2 misr_hold_2 misr_3 misr_hold_3}
    12 {misr_4 misr_hold_4 misr_5 misr_hold_5 misr_6 misr_hold_6 misr_7 misr_feedback_hold}
}

set rows [lsort -integer -index 0 [lmap row [$block getRows] {
    list [lindex [$row getOrigin] 1] $row
}]]

# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------

# A flip-flop outside every band would be placed among the logic
set banded [concat {*}[dict values $bands]]
foreach inst [$block getInsts] {
    if {[regexp {^[pn]terf} [[$inst getMaster] getName]] && [$inst getName] ni $banded} {
        error "floorplan: flip-flop [$inst getName] is in no PC row"
    }
}

foreach {index names} $bands {
    set row [lindex $rows $index 1]
    lassign [$row getOrigin] row_x row_y
    set site_width [[$row getSite] getWidth]
    set row_end [expr {$row_x + [$row getSiteCount] * $site_width}]

    set used 0
    foreach name $names {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            error "floorplan: no instance $name in $::env(DESIGN_NAME)"
        }
        incr used [[$inst getMaster] getWidth]
    }
    if {$used > $row_end - $row_x} {
        error "floorplan: row $index is too short for [llength $names] flip-flops"
    }

    # The band sits in the middle of the row, on whole sites
    set free_sites [expr {($row_end - $row_x - $used) / $site_width}]
    set band_x [expr {$row_x + ($free_sites / 2) * $site_width}]

    set x $band_x
    foreach name $names {
        set inst [$block findInst $name]
        place_inst -name $name \
            -location [list [expr {double($x) / $units}] [expr {double($row_y) / $units}]] \
            -orientation [$row getOrient] -status FIRM
        incr x [[$inst getMaster] getWidth]
    }

    # Blockages cover the free sites only: one over the fixed flip-flops stops
    # detailed placement (DPL-0004).
    set row_top [expr {$row_y + [[$row getSite] getHeight]}]
    foreach {left right} [list $row_x $band_x $x $row_end] {
        if {$right > $left} {
            create_blockage -region [lmap value [list $left $row_y $right $row_top] {
                expr {double($value) / $units}
            }]
        }
    }
    puts "floorplan: PC row $index holds [llength $names] flip-flops, $free_sites free sites blocked"
}
