# ------------------------------------------------------------------------------
# liberty.test             Tests of the Liberty writer
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo    [file dirname [file dirname [file normalize [info script]]]]
set figures [file join $repo build char typ_1p20V_25C pterf_1 figures.txt]
set scratch [file join /tmp liberty_test_[pid]]

# engine.tcl sets PDK and the background error handler for the whole
# interpreter, so both are put back at the end for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]

foreach file {engine.tcl flipflop.tcl liberty.tcl libread.tcl} {
    source [file join $repo char $file]
}

file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Rounding of constraints
# ------------------------------------------------------------------------------

# A constraint is written at 0.01 ps, never below the passing bound
foreach {name               value          written} {
    just-above-step         0.0702049      0.07021
    just-below-step         0.0701951      0.07020
    on-step                 0.07020        0.07020
    negative                -0.0123456     -0.01234
    negative-on-step        -0.05372       -0.05372
    zero                    0.0            0.00000
} {
    test rounded-up-$name "constraint $value written as $written" -body {
        format %.5f [char::rounded_up $value]
    } -result $written
}

# ------------------------------------------------------------------------------
# A cell with a side input
# ------------------------------------------------------------------------------

# The figures of pterf_1 at the typical corner, with a RESET_B that has D's
# pin figures and D's constraints moved by shift (ns), written as pterfr_1
proc side_input_library {shift} {
    set channel [open $::figures r]
    set cell_figures [read $channel]
    close $channel
    foreach state {0 1} {
        dict set cell_figures pin RESET_B $state [dict get $cell_figures pin D $state]
    }
    dict for {mode values} [dict get $cell_figures constraint D] {
        dict for {new table} $values {
            dict for {slew row} $table {
                dict for {transition value} $row {
                    dict set cell_figures constraint RESET_B $mode $new $slew $transition [expr {$value + $shift}]
                }
            }
        }
    }
    set path [file join $::scratch side_input.lib]
    set home [pwd]
    cd $::repo
    try {
        set text [char::liberty typ_1p20V_25C [dict create pterfr_1 $cell_figures]]
    } finally {
        cd $home
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [libread::read_corner $path typ_1p20V_25C]
}

test side-input-function "next state of a cell with RESET_B" -body {
    set library [side_input_library 0.0]
    libread::attribute [libread::one [libread::one $library cell pterfr_1] ff] next_state
} -result D&RESET_B

test side-input-tables "setup and hold of RESET_B, moved from D's by 10 ps" -body {
    set library [side_input_library 0.010]
    set result {}
    foreach type {setup_rising hold_rising} {
        set d [libread::timing $library pterfr_1 D PC $type]
        set reset [libread::timing $library pterfr_1 RESET_B PC $type]
        foreach table {rise_constraint fall_constraint} {
            set gap [expr {[libread::lookup $reset $table 0.2 0.886] - [libread::lookup $d $table 0.2 0.886]}]
            lappend result [format %.3f $gap]
        }
    }
    set result
} -result {0.010 0.010 0.010 0.010}

test side-input-leakage "leakage states hold RESET_B high" -body {
    set library [side_input_library 0.0]
    set whens {}
    foreach group [libread::children [libread::one $library cell pterfr_1] leakage_power] {
        lappend whens [libread::attribute $group when]
    }
    lsort $whens
} -result {!PC&!D&RESET_B&!Q !PC&!D&RESET_B&Q !PC&D&RESET_B&!Q !PC&D&RESET_B&Q}

test side-input-unknown-pin "a held input the cell does not have is refused" -body {
    set char::cell pterf_1
    char::held RESET_B
} -returnCodes error -result {pterf_1 has no data input RESET_B}

test side-input-held "D held at 1 while RESET_B is varied, RESET_B high while D is" -body {
    set char::cell pterfr_1
    set char::corner typ_1p20V_25C
    list [char::held RESET_B] [char::held D]
} -result [list "vd d 0 1.2\n" "vreset_b reset_b 0 1.2\n"]

# ------------------------------------------------------------------------------
# Clean-up
# ------------------------------------------------------------------------------

file delete -force $scratch
interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}

cleanupTests
