# ------------------------------------------------------------------------------
# runner.test              Tests of the test runner's listed misses
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join /tmp runner_test_[pid]]

# A project tree holding the runner, one test file of a passing and a
# failing test, and a pending list; returns exit status and the closing line.
proc runner_case {pending {file_text ""}} {
    set root [file join $::scratch tree]
    file delete -force $root
    file mkdir [file join $root tests] [file join $root signoff]
    file copy [file join $::repo tests all.tcl] [file join $root tests]
    if {$file_text eq ""} {
        set file_text {
            package require tcltest 2.5
            namespace import ::tcltest::*
            test good "a passing test" -body {expr 1} -result 1
            test bad "a failing test" -body {expr 1} -result 2
            cleanupTests
        }
    }
    set channel [open [file join $root tests sample.test] w]
    puts $channel $file_text
    close $channel
    if {$pending ne "absent"} {
        set channel [open [file join $root signoff pending] w]
        puts -nonewline $channel $pending
        close $channel
    }
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    set lines [split [string trim $output] \n]
    list $status [lindex $lines end]
}

file delete -force $scratch
file mkdir $scratch

foreach {name         pending                                                 status  closing} {
    listed            "vires:drc:cell   not drawn\ntests:sample:bad  known miss\n"  0  {all files: 1 passed, 0 failed, 0 skipped, 1 listed misses}
    unlisted          "vires:drc:cell   not drawn\n"                           1  {all files: 1 passed, 1 failed, 0 skipped, 0 listed misses}
    listed-passing    "tests:sample:bad  known miss\ntests:sample:good  stale\n"  1  {all files: 1 passed, 1 failed, 0 skipped, 1 listed misses}
    other-file        "tests:other:bad  known miss\n"                          1  {all files: 1 passed, 1 failed, 0 skipped, 0 listed misses}
    garbled-row       "tests:sample\n"                                         1  {listed misses: unreadable row 'tests:sample'}
    no-reason         "tests:sample:bad\n"                                     1  {listed misses: unreadable row 'tests:sample:bad'}
    missing-pending   absent                                                  1  {listed misses: couldn't open *}
} {
    test runner-$name "runner with pending rows: $name" -body {
        lassign [runner_case $pending] got_status got_closing
        list $got_status [string match $closing $got_closing]
    } -result [list $status 1]
}

file delete -force $scratch
cleanupTests
