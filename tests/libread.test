# ------------------------------------------------------------------------------
# libread.test             Tests of the Liberty table interpolation
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo          [file dirname [file dirname [file normalize [info script]]]]
set table_cases   [file join $repo tests cases libread tables.lib]

source [file join $repo char libread.tcl]

set table_library [libread::read_file $table_cases]

# Interpolated value of the rise_constraint table of one case pin
proc table_value {pin first second} {
    set timing [libread::timing $::table_library grid $pin PC hold_rising]
    return [libread::interpolate $timing rise_constraint $first $second]
}

proc rounded {value} {
    return [format %.6f $value]
}

# ------------------------------------------------------------------------------
# Grid points
# ------------------------------------------------------------------------------

test libread-grid-point "a grid point gives the table value" -body {
    table_value D 0.3 2.0
} -result 4.0

test libread-grid-corners "both ends of both indexes" -body {
    list [table_value D 0.1 1.0] [table_value D 0.1 4.0] \
         [table_value D 0.7 1.0] [table_value D 0.7 4.0]
} -result {1.0 2.0 2.0 1.0}

test libread-grid-lookup "grid points agree with the exact lookup" -body {
    set timing [libread::timing $table_library grid D PC hold_rising]
    set differences {}
    foreach first {0.1 0.3 0.7} {
        foreach second {1.0 2.0 4.0} {
            lappend differences [expr {[libread::interpolate $timing rise_constraint $first $second]
                                       - [libread::lookup $timing rise_constraint $first $second]}]
        }
    }
    lsort -unique $differences
} -result 0.0

# ------------------------------------------------------------------------------
# Between grid points
# ------------------------------------------------------------------------------

foreach {name first second value} {
    first-rising     0.2   1.0  3.000000
    first-falling    0.5   1.0  3.500000
    second-rising    0.1   1.5  2.000000
    second-falling   0.1   3.0  2.500000
    quarter-first    0.15  1.0  2.000000
    quarter-second   0.1   1.25 1.500000
    both             0.15  3.0  2.437500
    both-upper       0.6   3.5  2.031250
} {
    test libread-between-$name "bilinear value at $first, $second" -body {
        rounded [table_value D $first $second]
    } -result $value
}

# ------------------------------------------------------------------------------
# Range
# ------------------------------------------------------------------------------

foreach {name first second axis} {
    below-first   0.099999  2.0      index_1
    above-first   0.700001  2.0      index_1
    below-second  0.3       0.999999 index_2
    above-second  0.3       4.000001 index_2
} {
    test libread-outside-$name "a point just outside $axis" -body {
        table_value D $first $second
    } -returnCodes error -match glob -result "rise_constraint $axis point * outside *"
}

test libread-text-point "a point that is not a number" -body {
    table_value D 0.3 fast
} -returnCodes error -result {rise_constraint index_2 point 'fast' is not a number}

# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------

foreach {pin message} {
    garbled_value     {rise_constraint holds '4.0O000'}
    nan_value         {rise_constraint holds 'nan'}
    short_row         {rise_constraint has a row of 2 values for 3 index points}
    missing_row       {rise_constraint has 2 rows for 3 index points}
    descending_index  {rise_constraint index_1 is not ascending at 0.30000}
    text_index        {rise_constraint index_2 holds 'two'}
} {
    test libread-garbled-$pin "table with $pin" -body {
        table_value $pin 0.1 1.0
    } -returnCodes error -result $message
}

test libread-missing-table "a table the timing group lacks" -body {
    set timing [libread::timing $table_library grid D PC hold_rising]
    libread::interpolate $timing fall_constraint 0.3 2.0
} -returnCodes error -result {expected one fall_constraint (*), found 0}

# ------------------------------------------------------------------------------
# Capture edge
# ------------------------------------------------------------------------------

set edge_library [libread::read_file [file join $repo tests cases libread edges.lib]]

foreach {cell expected} {rising rising falling falling primed falling} {
    test libread-capture-$cell "capture edge of $cell" -body {
        libread::capture_edge $edge_library $cell
    } -result $expected
}

test libread-capture-other-clock "a flip-flop on another clock is refused" -body {
    libread::capture_edge $edge_library other_clock
} -returnCodes error -result {other_clock is clocked on 'CLK', not on an edge of PC}

test libread-capture-no-flop "a cell without an ff group is refused" -body {
    libread::capture_edge $edge_library no_flop
} -returnCodes error -result {expected one ff (*), found 0}

cleanupTests
