# ------------------------------------------------------------------------------
# constraint_test.test     Tests of the setup and hold re-simulation
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo              [file dirname [file dirname [file normalize [info script]]]]
set constraint_check  [file join $repo checks constraint_test.tcl]
set constraint_cases  [file join $repo tests cases constraint]
set typical           typ_1p20V_25C
set scratch           [file join $repo build scratch constraint_test]
file mkdir $scratch

source $constraint_check

# Exit status and merged output of one run
proc run_constraint {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::constraint_check {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
    }
    return [list $status $output]
}

# Exit status and whether every pattern matched a line
proc constraint_result {corner file cell patterns} {
    lassign [run_constraint $corner $file $cell] status output
    set found {}
    foreach pattern $patterns {
        lappend found [regexp -line -- $pattern $output]
    }
    return [list $status {*}$found]
}

# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

foreach {name stores disturbed verdict} {
    stores-disturbed      1  1  pass
    stores-undisturbed    1  0  FAIL
    lost-disturbed        0  1  FAIL
    lost-undisturbed      0  0  FAIL
} {
    test constraint-decision-$name "stores $stores, disturbed $disturbed" \
        -body [list constraint::decision $stores $disturbed] -result $verdict
}

# ------------------------------------------------------------------------------
# Shortfall
# ------------------------------------------------------------------------------

foreach {name figure shortfall short} {
    positive        1.0       0.300000   0.700000
    negative       -0.036     0.010800  -0.046800
    zero            0.0       0.002000  -0.002000
    below-limit     0.006     0.002000   0.004000
    at-limit        0.0066667 0.002000   0.004667
    past-limit      0.0067    0.002010   0.004690
    negative-floor -0.0016    0.002000  -0.003600
} {
    test constraint-shortfall-$name "shortfall of $figure ns" -body {
        list [format %.6f [constraint::shortfall $figure]] \
             [format %.6f [constraint::short_figure $figure]]
    } -result [list $shortfall $short]
}

# ------------------------------------------------------------------------------
# Two histories
# ------------------------------------------------------------------------------

# Trial results for one hold check: "stores" marks the trials that keep Q
proc hold_results {stores} {
    set constraint::results [dict create]
    foreach history {changed constant} {
        foreach which {stated short} {
            set kept [expr {"$history $which" in $stores}]
            dict set constraint::results "D hold fall 333 $history $which" \
                [dict create qend [expr {$kept ? 1.2 : 0.0}] worst [expr {$kept ? 1.2 : 0.0}] back 0 tq ""]
        }
    }
}

# engine.tcl sets PDK and the background error handler for the whole
# interpreter, so both are put back for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
source [file join $repo char engine.tcl]
source [file join $repo char flipflop.tcl]
interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}
set char::corner typ_1p20V_25C

foreach {name stores expected} {
    both-short-hold        {{changed stated} {constant stated} {changed short} {constant short}}  {1 0}
    changed-disturbed      {{changed stated} {constant stated} {constant short}}                  {1 1}
    constant-disturbed     {{changed stated} {constant stated} {changed short}}                   {1 1}
    changed-lost           {{constant stated} {constant short}}                                   {0 1}
    constant-lost          {{changed stated} {changed short}}                                     {0 1}
} {
    test constraint-outcome-$name "hold outcome over both histories: $name" -body {
        hold_results $stores
        constraint::outcome D hold fall 333 1
    } -result $expected
}

test constraint-offset-setup "setup figure is D before the edge" -body {
    constraint::offset setup -0.036
} -result 0.036

test constraint-offset-hold "hold figure is D after the edge" -body {
    constraint::offset hold 1.0
} -result 1.0

# ------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------

foreach {name corner file cell pattern} {
    missing-liberty  typ_1p20V_25C    absent.lib         pterf_1  {no Liberty file .*absent.lib$}
    garbled          typ_1p20V_25C    garbled.lib        pterf_1  {Liberty ends inside group}
    no-grid-point    typ_1p20V_25C    no_grid_point.lib  pterf_1  {no index point 0.886}
    no-hold-table    typ_1p20V_25C    no_hold_table.lib  pterf_1  {expected one fall_constraint}
    unknown-cell     typ_1p20V_25C    nocell.lib         nocell   {nocell is not a TERF cell of the characteriser$}
    unknown-corner   nokit            nocell.lib         pterf_1  {unknown corner nokit$}
    narrow-range     typ_1p20V_25C    narrow_range.lib   pterf_1  {point 0.984 outside 0.59000 to 0.95000}
} {
    test constraint-input-$name $file \
        -body [list constraint_result $corner [file join $constraint_cases $file] $cell [list $pattern]] \
        -result {2 1}
}

test constraint-input-other-corner "slow Liberty at the typical corner" -body {
    constraint_result $typical [file join $repo lib vires_slow_1p08V_125C.lib] pterf_1 \
        {{characterised at slow_1p08V_125C, not typ_1p20V_25C$}}
} -result {2 1}

test constraint-input-no-arguments "usage without arguments" -body {
    lindex [run_constraint] 0
} -result 2

# ------------------------------------------------------------------------------
# Simulator failure
# ------------------------------------------------------------------------------

# A stand-in ngspice that fails at once is put first on PATH.
set fake_bin [file join $repo build constraint fake_ngspice]

test constraint-ngspice-fails "failing ngspice stops the check" -setup {
    file mkdir $fake_bin
    set fake [file join $fake_bin ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\nexit 1"
    close $channel
    file attributes $fake -permissions 0755
    set saved_path $env(PATH)
    set env(PATH) $fake_bin:$env(PATH)
} -body {
    constraint_result $typical [file join $repo lib vires_typ_1p20V_25C.lib] pterf_1 \
        {{ngspice failed} {^constraint_test: error: }}
} -cleanup {
    set env(PATH) $saved_path
    file delete -force $fake_bin
} -result {2 1 1}

# ------------------------------------------------------------------------------
# Simulated checks
# ------------------------------------------------------------------------------

# A copy of the committed typical Liberty whose pterf_1 setup rise at a data
# ramp of 0.2 ns (second row) is made 0.3 ns too optimistic in one column:
# 2 for 333 MHz, 3 for 300 MHz.
proc setup_late_copy {path column} {
    set channel [open [file join $::repo lib vires_typ_1p20V_25C.lib] r]
    set text [read $channel]
    close $channel
    set start [string first "timing_type : setup_rising;" $text]
    set table [string first "rise_constraint" $text $start]
    set values [string first "values (" $text $table]
    set first_row [string first "\"" $text $values]
    set first_end [string first "\"" $text [expr {$first_row + 1}]]
    set row_start [string first "\"" $text [expr {$first_end + 1}]]
    set row_end [string first "\"" $text [expr {$row_start + 1}]]
    set row [split [string range $text [expr {$row_start + 1}] [expr {$row_end - 1}]] ","]
    set index [expr {$column - 1}]
    set late [format %.5f [expr {[string trim [lindex $row $index]] - 0.3}]]
    lset row $index " $late"
    set text [string replace $text [expr {$row_start + 1}] [expr {$row_end - 1}] [join $row ","]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $late
}

test constraint-setup-late "setup rise 0.3 ns too optimistic at 333 MHz" -setup {
    set late_lib [file join $scratch setup_late.lib]
    set late [setup_late_copy $late_lib 2]
} -body {
    set pattern [format {^pterf_1 typ_1p20V_25C D +333 MHz setup rise +%.4f ns +stores at %.4f: no .* FAIL$} $late $late]
    constraint_result $typical $late_lib pterf_1 [list $pattern \
        {^pterf_1 typ_1p20V_25C D +300 MHz setup rise .* pass$} \
        {^pterf_1 typ_1p20V_25C D +333 MHz hold  rise .* pass$} \
        {^constraint_test: 8 checks, 1 failed$}]
} -result {1 1 1 1 1}

test constraint-setup-late-300 "setup rise 0.3 ns too optimistic at 300 MHz" -setup {
    set late_lib [file join $scratch setup_late_300.lib]
    set late [setup_late_copy $late_lib 3]
} -body {
    set pattern [format {^pterf_1 typ_1p20V_25C D +300 MHz setup rise +%.4f ns +stores at %.4f: no .* FAIL$} $late $late]
    constraint_result $typical $late_lib pterf_1 [list $pattern \
        {^pterf_1 typ_1p20V_25C D +333 MHz setup rise .* pass$} \
        {^constraint_test: 8 checks, 1 failed$}]
} -result {1 1 1 1}

# A copy of the committed typical Liberty in which nterf_1 is clocked and
# timed on the rising edge, against the characteriser's falling edge
proc rising_nterf_copy {path} {
    set channel [open [file join $::repo lib vires_typ_1p20V_25C.lib] r]
    set text [read $channel]
    close $channel
    set start [string first "cell (nterf_1)" $text]
    set cell [string range $text $start end]
    set cell [string map {{"!PC"} {"PC"} setup_falling setup_rising hold_falling hold_rising} $cell]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {$start - 1}]]$cell
    close $channel
}

test constraint-edge-mismatch "an nterf_1 Liberty on the rising edge stops the check" -setup {
    set rising_lib [file join $scratch rising_nterf.lib]
    rising_nterf_copy $rising_lib
} -body {
    constraint_result $typical $rising_lib nterf_1 \
        {{the Liberty clocks nterf_1 on the rising edge, the characteriser on the falling$}}
} -result {2 1}

test constraint-typical "committed typical Liberty" -body {
    constraint_result $typical [file join $repo lib vires_typ_1p20V_25C.lib] pterf_1 {
        {^pterf_1 typ_1p20V_25C D +333 MHz setup rise .* pass$}
        {^pterf_1 typ_1p20V_25C D +333 MHz setup fall .* pass$}
        {^pterf_1 typ_1p20V_25C D +333 MHz hold  rise .* pass$}
        {^pterf_1 typ_1p20V_25C D +333 MHz hold  fall .* pass$}
        {^pterf_1 typ_1p20V_25C D +300 MHz setup rise .* pass$}
        {^pterf_1 typ_1p20V_25C D +300 MHz setup fall .* pass$}
        {^pterf_1 typ_1p20V_25C D +300 MHz hold  rise .* pass$}
        {^pterf_1 typ_1p20V_25C D +300 MHz hold  fall .* pass$}
        {^constraint_test: 8 checks, 0 failed$}
    }
} -result {0 1 1 1 1 1 1 1 1 1}

test constraint-typical-nterf "committed typical Liberty, nterf_1 on the falling edge" -body {
    constraint_result $typical [file join $repo lib vires_typ_1p20V_25C.lib] nterf_1 {
        {^nterf_1 typ_1p20V_25C D +333 MHz setup rise .* pass$}
        {^nterf_1 typ_1p20V_25C D +333 MHz hold  fall .* pass$}
        {^nterf_1 typ_1p20V_25C D +300 MHz setup fall .* pass$}
        {^nterf_1 typ_1p20V_25C D +300 MHz hold  rise .* pass$}
        {^constraint_test: 8 checks, 0 failed$}
    }
} -result {0 1 1 1 1 1}

cleanupTests
