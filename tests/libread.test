# ------------------------------------------------------------------------------
# libread.test             Tests of the Liberty table interpolation
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo          [file dirname [file dirname [file normalize [info script]]]]
set table_cases   [file join $repo tests cases libread tables.lib]
set scratch       [file join /tmp libread_test_[pid]]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]

source [file join $repo char libread.tcl]

set table_library [libread::read_file $table_cases]

file delete -force $scratch
file mkdir $scratch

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
# Exact lookup of garbled tables
# ------------------------------------------------------------------------------

# Each point lies on the grid, and the missing row is the last, so that only
# the row count can refuse the first point.
foreach {pin          first  second  message} {
    missing_row       0.1    1.0     {rise_constraint has 2 rows for 3 index points}
    short_row         0.3    1.0     {rise_constraint has a row of 2 values for 3 index points}
    garbled_value     0.3    2.0     {rise_constraint holds '4.0O000'}
    nan_value         0.3    2.0     {rise_constraint holds 'nan'}
} {
    test libread-lookup-$pin "exact lookup in a table with $pin" -body {
        set timing [libread::timing $table_library grid $pin PC hold_rising]
        libread::lookup $timing rise_constraint $first $second
    } -returnCodes error -result $message
}

# A garbled table must be refused whatever point is asked of it
test libread-lookup-garbled-elsewhere "exact lookup at a good point of a garbled table" -body {
    lmap pin {short_row garbled_value nan_value} {
        set timing [libread::timing $table_library grid $pin PC hold_rising]
        expr {[catch {libread::lookup $timing rise_constraint 0.1 1.0}] ? [continue] : $pin}
    }
} -result {}

test libread-lookup-extra-row "exact lookup in a table with a row too many" -body {
    set path [file join $scratch extra_row.lib]
    set channel [open $path w]
    puts $channel {library (extra_row) {
  cell (grid) {
    pin (D) {
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.10000, 0.30000");
          index_2 ("1.00000, 2.00000");
          values ("1.00000, 2.00000", "3.00000, 4.00000", "5.00000, 6.00000");
        }
      }
    }
  }
}}
    close $channel
    set timing [libread::timing [libread::read_file $path] grid D PC hold_rising]
    libread::lookup $timing rise_constraint 0.1 1.0
} -returnCodes error -result {rise_constraint has 3 rows for 2 index points}

test libread-lookup-grid "exact lookup at the far corner of a good table" -body {
    set timing [libread::timing $table_library grid D PC hold_rising]
    libread::lookup $timing rise_constraint 0.7 4.0
} -result 1.00000

# ------------------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------------------

set thresholds {
    input_threshold_pct_rise       50    input_threshold_pct_fall       50
    output_threshold_pct_rise      50    output_threshold_pct_fall      50
    slew_lower_threshold_pct_rise  10    slew_lower_threshold_pct_fall  10
    slew_upper_threshold_pct_rise  90    slew_upper_threshold_pct_fall  90
}

# Threshold attributes of a Liberty text that are missing, set more than
# once, set to another value, or not among the eight above
proc threshold_misses {text} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\w*threshold\w*)\s*:\s*([^;]*);} $text] {
        dict lappend found $name [string trim $value]
    }
    set misses {}
    dict for {name value} $::thresholds {
        set values [expr {[dict exists $found $name] ? [dict get $found $name] : {}}]
        if {$values ne [list $value]} {
            lappend misses "$name: $values"
        }
    }
    foreach name [dict keys $found] {
        if {![dict exists $::thresholds $name]} {
            lappend misses "$name: not expected"
        }
    }
    return $misses
}

# Liberty text that char::liberty writes for a corner with no cells, in an
# interpreter of its own. The characteriser's engine.tcl sets PDK for the
# whole process, so it is put back.
proc written_liberty {corner} {
    set child [interp create]
    try {
        foreach file {engine.tcl flipflop.tcl liberty.tcl} {
            $child eval [list source [file join $::repo char $file]]
        }
        return [$child eval [list char::liberty $corner {}]]
    } finally {
        interp delete $child
        if {$::saved_pdk eq ""} {
            unset -nocomplain ::env(PDK)
        } else {
            set ::env(PDK) $::saved_pdk
        }
    }
}

foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
    test libread-header-written-$corner "thresholds of the Liberty written at $corner" -body {
        set text [written_liberty $corner]
        set path [file join $scratch header_$corner.lib]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set library [libread::read_corner $path $corner]
        list [threshold_misses $text] [libread::attribute $library slew_upper_threshold_pct_rise]
    } -result {{} 90}

    test libread-header-committed-$corner "thresholds of the committed Liberty at $corner" -body {
        set channel [open [file join $repo lib vires_$corner.lib] r]
        set text [read $channel]
        close $channel
        threshold_misses $text
    } -result {}
}

foreach {name         from                               to                                  misses} {
    rise-as-fall      "slew_upper_threshold_pct_rise : 90"  "slew_upper_threshold_pct_fall : 90"  {{slew_upper_threshold_pct_rise: } {slew_upper_threshold_pct_fall: 90 90}}
    other-value       "input_threshold_pct_fall : 50"       "input_threshold_pct_fall : 40"       {{input_threshold_pct_fall: 40}}
    unknown-key       "nom_process : 1"                     "slew_threshold_pct_rise : 1"         {{slew_threshold_pct_rise: not expected}}
} {
    test libread-header-check-$name "the threshold check finds a header with $name" -body {
        set channel [open [file join $repo lib vires_typ_1p20V_25C.lib] r]
        set text [read $channel]
        close $channel
        threshold_misses [string map [list $from $to] $text]
    } -result $misses
}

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

file delete -force $scratch
cleanupTests
