#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# char.tcl                 characterise TERF cells and write Liberty
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here engine.tcl]
source [file join $here flipflop.tcl]
source [file join $here liberty.tcl]
source [file join $here libread.tcl]

proc usage {} {
    puts stderr "usage: char.tcl ?-seeds COMMITTED.lib? CORNER OUTPUT.lib CELL ..."
    exit 2
}

# A committed Liberty seeds the setup and hold searches where it holds the
# cell; a missing one leaves every search to its neighbours.
set seeds ""
if {[lindex $argv 0] eq "-seeds"} {
    set argv [lassign $argv - seeds]
}
if {[llength $argv] < 3} {
    usage
}
set argv [lassign $argv corner output]
set cells $argv
if {![dict exists $char::corners $corner]} {
    puts stderr "char: unknown corner $corner"
    exit 2
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
    puts stderr "char: PDK_ROOT does not hold ihp-sg13g2"
    exit 2
}

set char::corner $corner
set committed ""
if {$seeds ne "" && ![file exists $seeds]} {
    puts "char: no $seeds, so every search starts from its neighbours"
} elseif {$seeds ne ""} {
    if {[catch {libread::read_corner $seeds $corner} committed]} {
        puts stderr "char: $seeds: $committed"
        exit 1
    }
}
set char::workers [exec nproc]
if {[info exists env(VIRES_WORKERS)]} {
    set char::workers $env(VIRES_WORKERS)
}

# ------------------------------------------------------------------------------
# Measurement plan
# ------------------------------------------------------------------------------

# Delay, slew and event energy at one load, at every PC transition and for
# both new values, as task scripts
proc load_tasks {load} {
    set tasks {}
    foreach transition $char::pc_transitions {
        foreach new {1 0} {
            set tag [format "%s_%s_%s" $transition $load $new]
            dict set ::results delay $new $transition $load {}
            foreach {prefix command} {capture char::capture energy char::event_energy} {
                lappend tasks [list apply {{command name transition load new} {
                    set result [$command $name $transition $load $load $new]
                    dict set ::results delay $new $transition $load \
                        [dict merge [dict get $::results delay $new $transition $load] $result]
                }} $command ${prefix}_$tag $transition $load $new]
            }
        }
    }
    return $tasks
}

proc characterise {cell} {
    set char::netlist build/extracted/$cell.spice
    char::cell $cell
    set char::prior {}
    set char::kin {}
    if {$::committed ne ""} {
        lassign [char::prior_tables $::committed $cell] source tables
        set [expr {$source eq $cell ? "char::prior" : "char::kin"}] $tables
    }
    set char::rundir [file join build char $char::corner $cell]
    file delete -force $char::rundir
    file mkdir $char::rundir
    set char::runs 0
    set char::cpu 0.0
    set ::results [dict create]

    set tasks {}

    # delay and slew under a running sine, and the event's energy on a half
    # sine edge, both outputs at the same load, at every index load
    foreach load $char::loads {
        lappend tasks {*}[load_tasks $load]
    }

    # setup and hold, a task for each table of D, then those of the side
    # inputs shaped like it
    foreach mode {setup hold} {
        foreach new {1 0} {
            lappend tasks [list apply {{mode new} {
                set first [char::constraint_table $mode $new D]
                dict set ::results constraint D $mode $new [dict get $first table]
                set pins [lrange [char::data_inputs] 1 end]
                set scripts [lmap pin $pins {
                    list char::constraint_table $mode $new $pin [dict get $first found]
                }]
                foreach pin $pins result [char::together $scripts] {
                    dict set ::results constraint $pin $mode $new [dict get $result table]
                }
            }} $mode $new]
        }
    }

    # largest load that completes a capture at every PC transition; the
    # delay tables hold it as a load of their own, so that OpenSTA reads the
    # figures at max_capacitance from runs there rather than from a line to
    # the next index load, past which the capture is not complete
    lappend tasks [list apply {{} {
        lassign [char::max_load] load outcomes
        dict set ::results max_load $load
        dict set ::results completes $outcomes
        set loads $char::loads
        if {![char::index_load $load]} {
            char::together [load_tasks $load]
            lappend loads $load
        }
        dict set ::results table_loads [lsort -real $loads]
    }}]

    # pins and leakage
    foreach state {0 1} {
        foreach pin [char::data_inputs] {
            lappend tasks [list apply {{pin state} {
                dict set ::results pin $pin $state [char::pin_charge charge_[string tolower $pin]_$state $pin $state]
            }} $pin $state]
        }
        lappend tasks [list apply {{state} {
            dict set ::results pin PC $state [char::pin_charge charge_pc_$state PC $state]
        }} $state]
        foreach stored {0 1} {
            lappend tasks [list apply {{state stored} {
                dict set ::results leakage $state $stored [char::leakage leakage_${state}_$stored $state $stored]
            }} $state $stored]
        }
    }

    set start [clock milliseconds]
    char::run_all $tasks
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "char %s %s: %d ngspice runs, %.1f CPU s, in %.1f s on %d workers" \
        $char::corner $cell $char::runs $char::cpu $seconds $char::workers]
    return $::results
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set library [dict create]
foreach cell $cells {
    if {[catch {characterise $cell} figures]} {
        puts stderr "char: $corner $cell: $figures"
        exit 1
    }
    dict set library $cell $figures
    set channel [open [file join build char $corner $cell figures.txt] w]
    puts $channel $figures
    close $channel
}

file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel [char::liberty $corner $library]
close $channel
puts "char: wrote $output"
