# ------------------------------------------------------------------------------
# step.test                Tests of the build step timer
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo    [file dirname [file dirname [file normalize [info script]]]]
set step    [file join $repo tools step]
set scratch [file join /tmp step_test_[pid]]

# Runs tools/step in an empty folder with the given environment additions;
# returns its exit status, its output and the lines of build/log/steps.txt
proc step_case {name arguments {environment {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set home [pwd]
    cd $folder
    try {
        array set ::env $environment
        set status 0
        if {[catch {exec bash $::step {*}$arguments 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash"}]
            regsub {\nchild process exited abnormally$} $output "" output
        }
    } finally {
        foreach {key value} $environment {
            unset -nocomplain ::env($key)
        }
        cd $home
    }
    set lines {}
    set path [file join $folder build log steps.txt]
    if {[file exists $path]} {
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    list $status $output $lines
}

file delete -force $scratch
file mkdir $scratch

# About 0.3 s of CPU in a child, and a second of waiting
test step-busy "CPU of a busy child and wall of a wait are counted" -body {
    lassign [step_case busy {busy bash -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done; sleep 1}}] status output lines
    lassign [lindex $lines 0] name wall cpu code
    list $status [llength $lines] $name [expr {$wall >= 1.0 && $wall < 30}] [expr {$cpu >= 0.1 && $cpu <= $wall}] $code
} -result {0 1 busy 1 1 0}

test step-idle "a wait alone costs no CPU" -body {
    lassign [step_case idle {idle sleep 1}] status output lines
    lassign [lindex $lines 0] name wall cpu code
    list $status [expr {$wall >= 1.0}] [expr {$cpu < 0.1}]
} -result {0 1 1}

test step-status "a failing step passes its status on and is still timed" -body {
    lassign [step_case failing {failing bash -c {exit 3}}] status output lines
    list $status [lindex [lindex $lines 0] 3] [regexp {^step failing: [0-9.]+ s wall, [0-9.]+ s CPU, exit 3$} $output]
} -result {3 3 1}

test step-appends "steps add one line each" -body {
    set folder [file join $scratch appends]
    file delete -force $folder
    file mkdir $folder
    set home [pwd]
    cd $folder
    try {
        exec bash $step first true
        exec bash $step second true
    } finally {
        cd $home
    }
    set channel [open [file join $folder build log steps.txt] r]
    set names [lmap line [split [string trim [read $channel]] \n] {lindex $line 0}]
    close $channel
    set names
} -result {first second}

test step-usage "a step with no command is refused" -body {
    lassign [step_case usage {lonely}] status output lines
    list $status $output $lines
} -result {2 {usage: tools/step NAME COMMAND ...} {}}

# A `times` that prints something else stands in for a shell whose output
# cannot be read, through an exported function that the step's bash takes in
test step-untimed "a step that cannot be timed fails and writes no line" -body {
    lassign [step_case untimed {untimed true} [list {BASH_FUNC_times%%} {() { echo "garbled"; }}]] status output lines
    list $status [string match "step untimed: cannot be timed*" $output] $lines
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
