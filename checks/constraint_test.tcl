#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# constraint_test.tcl      Setup and hold re-simulation at one grid point
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval constraint {
    variable repo [file dirname [file dirname [file normalize [info script]]]]

    # Data ramp, ns, and PC transition of each frequency, ns: 333 MHz is
    # read by exact lookup, 300 MHz as OpenSTA would, bilinearly, which
    # gives the table value where the grid holds that point
    variable data_slew      0.2
    variable frequencies    {333 0.886 300 0.984}

    # Trial histories: D changed in the cycle before, or constant
    variable histories      {changed constant}

    # Short trial
    variable short_share    0.3
    variable short_floor    0.002

    # Setup Tq limit against an early change
    variable tq_limit       1.1

    # A table's edge is that of D at the constraint time. A hold trial
    # stores its value early and changes back at the hold time, so hold rise
    # (D rising back to 1) is the trial that stores 0.
    variable checks {
        setup  rise  rise_constraint  1
        setup  fall  fall_constraint  0
        hold   rise  rise_constraint  0
        hold   fall  fall_constraint  1
    }
}

# ------------------------------------------------------------------------------
# Decision and arithmetic
# ------------------------------------------------------------------------------

proc constraint::decision {stores disturbed} {
    if {$stores && $disturbed} {
        return pass
    }
    return FAIL
}

# A figure of zero, or close to it, would put the short trial on top of the
# stated one, so the shortfall never drops below the floor of 2 ps.
proc constraint::shortfall {figure} {
    variable short_share
    variable short_floor
    return [expr {max($short_share * abs($figure), $short_floor)}]
}

# Less setup or less hold is the side the cell must lose on.
proc constraint::short_figure {figure} {
    return [expr {$figure - [shortfall $figure]}]
}

# Time of D's change after the edge midpoint for a setup or hold figure
proc constraint::offset {mode figure} {
    if {$mode eq "setup"} {
        return [expr {-$figure}]
    }
    return $figure
}

# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

# Table values keyed by pin, mode, edge and frequency: at 333 MHz by exact
# lookup, at 300 MHz bilinearly. Every lookup runs before any
# deck, so a bad Liberty stops the check without simulating.
proc constraint::figures {path corner cell pins} {
    variable checks
    variable data_slew
    variable frequencies
    set library [libread::read_corner $path $corner]
    set capture [libread::capture_edge $library $cell]
    set figures [dict create]
    foreach pin $pins {
        foreach {mode edge table new_value} $checks {
            set timing [libread::timing $library $cell $pin PC ${mode}_$capture]
            foreach {frequency transition} $frequencies {
                if {$frequency == 333} {
                    set value [libread::lookup $timing $table $data_slew $transition]
                } else {
                    set value [libread::interpolate $timing $table $data_slew $transition]
                }
                dict set figures $pin $mode $edge $frequency $value
            }
        }
    }
    dict set figures capture $capture
    return $figures
}

# ------------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------------

proc constraint::trial {key pin mode transition new_value offset history {slew ""}} {
    variable data_slew
    variable results
    if {$slew eq ""} {
        set slew $data_slew
    }
    set name [string map {" " _} $key]
    dict set results $key [char::trial $name $mode $slew $transition $new_value $offset $history $pin]
}

# Outcome of one trial as the characteriser's searches judge it. Setup also
# needs Tq within the limit of the early change in the same history.
proc constraint::stores {pin mode edge frequency history new_value which} {
    variable results
    variable tq_limit
    set result [dict get $results "$pin $mode $edge $frequency $history $which"]
    if {![char::stored $result $new_value]} {
        return 0
    }
    if {$mode eq "hold"} {
        return 1
    }
    set reference [dict get $results "$pin $mode $edge $frequency $history reference"]
    set tq [dict get $result tq]
    return [expr {$tq ne "" && $tq <= $tq_limit * [dict get $reference tq]}]
}

# The stated figure is the worse of the two histories, so both must store
# at it, and at least one must be disturbed short of it.
proc constraint::outcome {pin mode edge frequency new_value} {
    variable histories
    set stores 1
    set disturbed 0
    foreach history $histories {
        if {![stores $pin $mode $edge $frequency $history $new_value stated]} {
            set stores 0
        }
        if {![stores $pin $mode $edge $frequency $history $new_value short]} {
            set disturbed 1
        }
    }
    return [list $stores $disturbed]
}

proc constraint::simulate {figures pins} {
    variable checks
    variable results
    variable frequencies
    variable histories
    set results [dict create]

    set tasks {}
    foreach pin $pins {
        foreach {frequency transition} $frequencies {
            foreach {mode edge table new_value} $checks {
                set figure [dict get $figures $pin $mode $edge $frequency]
                foreach history $histories {
                    set key "$pin $mode $edge $frequency $history"
                    lappend tasks [list constraint::trial "$key stated" $pin $mode $transition $new_value \
                        [offset $mode $figure] $history]
                    lappend tasks [list constraint::trial "$key short" $pin $mode $transition $new_value \
                        [offset $mode [short_figure $figure]] $history]
                    # the settled Tq, as the characteriser takes it: a change a
                    # quarter period early on the fastest data ramp
                    if {$mode eq "setup"} {
                        set early [expr {-0.25 * [char::period $transition]}]
                        lappend tasks [list constraint::trial "$key reference" $pin $mode $transition $new_value \
                            $early $history [lindex $char::data_slews 0]]
                    }
                }
            }
        }
    }
    char::run_all $tasks

    # early change must store
    foreach pin $pins {
        foreach {frequency transition} $frequencies {
            foreach {mode edge table new_value} $checks {
                if {$mode ne "setup"} {
                    continue
                }
                foreach history $histories {
                    set reference [dict get $results "$pin $mode $edge $frequency $history reference"]
                    if {![char::stored $reference $new_value] || [dict get $reference tq] eq ""} {
                        return -code error "setup $edge reference run of $pin at $frequency MHz ($history) stored nothing"
                    }
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc constraint::main {arguments} {
    variable repo
    variable checks
    variable frequencies

    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh checks/constraint_test.tcl CORNER LIBERTY CELL"
        return 2
    }
    lassign $arguments corner path cell

    foreach file {engine.tcl flipflop.tcl libread.tcl} {
        uplevel #0 [list source [file join $repo char $file]]
    }
    if {![dict exists $char::corners $corner]} {
        puts stderr "constraint_test: error: unknown corner $corner"
        return 2
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        puts stderr "constraint_test: error: PDK_ROOT does not hold ihp-sg13g2"
        return 2
    }

    set char::corner  $corner
    set char::netlist [file join $repo build extracted $cell.spice]
    set char::rundir  [file join $repo build constraint $corner $cell]
    set char::workers [exec nproc]
    if {[info exists ::env(VIRES_WORKERS)]} {
        set char::workers $::env(VIRES_WORKERS)
    }

    # netlist, figures, decks
    if {[catch {
        char::cell $cell
        set pins [char::data_inputs]
        set figures [figures $path $corner $cell $pins]
        if {[dict get $figures capture] ne $char::edge} {
            error "the Liberty clocks $cell on the [dict get $figures capture] edge, the characteriser on the $char::edge"
        }
        file delete -force $char::rundir
        file mkdir $char::rundir
        simulate $figures $pins
    } message]} {
        puts stderr "constraint_test: error: $corner $cell: $message"
        return 2
    }

    # report
    set failed 0
    set count 0
    foreach pin $pins {
        foreach {frequency transition} $frequencies {
            foreach {mode edge table new_value} $checks {
                set figure [dict get $figures $pin $mode $edge $frequency]
                set short  [short_figure $figure]
                lassign [outcome $pin $mode $edge $frequency $new_value] stores disturbed
                set verdict [decision $stores $disturbed]
                incr count
                if {$verdict ne "pass"} {
                    incr failed
                }
                puts [format "%s %s %-7s %d MHz %-5s %-4s %8.4f ns  stores at %.4f: %-3s  disturbed at %.4f: %-3s  %s" \
                    $cell $corner $pin $frequency $mode $edge $figure $figure [expr {$stores ? "yes" : "no"}] \
                    $short [expr {$disturbed ? "yes" : "no"}] $verdict]
            }
        }
    }
    puts "constraint_test: $count checks, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [constraint::main $argv]
}
