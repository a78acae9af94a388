#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# all.tcl                  Runner for every test file
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5

set test_dir [file dirname [file normalize [info script]]]

# Files run side by side, each in a child process of its own; every file
# keeps its own scratch folder.
set parallel 4

# ------------------------------------------------------------------------------
# Child: the files it is given, in one interpreter
# ------------------------------------------------------------------------------

proc run_files {arguments} {
    global test_dir
    tcltest::configure -testdir $test_dir -singleproc 1 {*}$arguments
    array set ::totals {Total 0 Passed 0 Skipped 0 Failed 0}

    # Each file's counts are cleared by its own cleanupTests, so they are
    # added up in the hook, which runs just before the clear.
    proc tcltest::cleanupTestsHook {} {
        variable numTests
        foreach index [array names ::totals] {
            incr ::totals($index) $numTests($index)
        }
    }

    set files {}
    foreach pattern [tcltest::matchFiles] {
        lappend files {*}[glob -nocomplain -directory $test_dir $pattern]
    }

    set file_errors 0
    foreach file [lsort -unique $files] {
        puts [file tail $file]
        if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
            puts "[file tail $file]: stopped with an error: $message"
            incr file_errors
        }
    }

    # Counts of a file that stopped before its cleanupTests
    foreach index [array names ::totals] {
        incr ::totals($index) $tcltest::numTests($index)
    }

    # A file that stops with an error counts as one failure, so a crash
    # never leaves a clean total.
    set passed  $::totals(Passed)
    set failed  [expr {$::totals(Failed) + $file_errors}]
    set skipped $::totals(Skipped)
    if {$passed + $::totals(Failed) == 0} {
        puts "no test ran in $test_dir"
    }
    puts "$passed passed, $failed failed, $skipped skipped"
    return [expr {$failed > 0 || $passed + $::totals(Failed) == 0}]
}

# ------------------------------------------------------------------------------
# Parent: one child a file, outputs in file order
# ------------------------------------------------------------------------------

proc start_child {file} {
    global test_dir
    set command [list [info nameofexecutable] [file join $test_dir all.tcl] --child -file [file tail $file]]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list child_output $channel $file]
    incr ::running
}

proc child_output {channel file} {
    append ::output($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set ::status($file) [catch {close $channel}]
    incr ::running -1
    next_child
}

proc next_child {} {
    while {$::running < $::parallel && [llength $::waiting] > 0} {
        set ::waiting [lassign $::waiting file]
        start_child $file
    }
    if {$::running == 0 && [llength $::waiting] == 0} {
        set ::done 1
    }
}

proc run_parallel {arguments} {
    global test_dir
    tcltest::configure -testdir $test_dir {*}$arguments
    set files {}
    foreach pattern [tcltest::matchFiles] {
        lappend files {*}[glob -nocomplain -directory $test_dir $pattern]
    }
    set files [lsort -unique $files]
    if {[llength $files] == 0} {
        puts "no test ran in $test_dir"
        return 1
    }

    set ::waiting $files
    set ::running 0
    next_child
    vwait ::done

    if {[catch {listed_misses} listed]} {
        puts "listed misses: $listed"
        return 1
    }

    # A child without its count line, or with a status its count does not
    # explain, counts as one failure.
    set passed 0
    set failed 0
    set skipped 0
    set misses 0
    foreach file $files {
        set text $::output($file)
        puts -nonewline $text
        if {![regexp -line {^(\d+) passed, (\d+) failed, (\d+) skipped$} $text -> p f s]} {
            puts "[file tail $file]: ended without a count"
            incr failed
            continue
        }
        incr passed $p
        incr skipped $s
        incr failed $f
        if {$::status($file) && $f == 0} {
            puts "[file tail $file]: ended with an error status"
            incr failed
        }

        # a failure listed in signoff/pending is a miss; a listed test that
        # did not fail has a stale row
        set root [file rootname [file tail $file]]
        set failures [regexp -all -inline -line {^==== (\S+) .* FAILED$} $text]
        set failed_names [lmap {line name} $failures {set name}]
        foreach name $failed_names {
            if {[dict exists $listed $root $name]} {
                puts "listed miss: tests:$root:$name ([dict get $listed $root $name])"
                incr failed -1
                incr misses
            }
        }
        if {[dict exists $listed $root]} {
            foreach name [dict keys [dict get $listed $root]] {
                if {$name ni $failed_names} {
                    puts "tests:$root:$name is listed as a miss but did not fail; drop its row"
                    incr failed
                }
            }
        }
    }
    puts "all files: $passed passed, $failed failed, $skipped skipped, $misses listed misses"
    return [expr {$failed > 0 || $passed == 0}]
}

# Rows "tests:FILE:TEST reason" of signoff/pending, as FILE to TEST to reason
proc listed_misses {} {
    global test_dir
    set path [file join [file dirname $test_dir] signoff pending]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set listed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^tests:([^:\s]+):(\S+)\s+(.+)$} $line -> root name reason]} {
            dict set listed $root $name [string trim $reason]
        } elseif {[regexp {^tests:} $line]} {
            error "unreadable row '$line'"
        }
    }
    return $listed
}

if {[lindex $argv 0] eq "--child"} {
    exit [run_files [lrange $argv 1 end]]
}
exit [run_parallel $argv]
