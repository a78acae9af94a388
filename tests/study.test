# ------------------------------------------------------------------------------
# study.test               Tests of the per-bit slice study
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo        [file dirname [file dirname [file normalize [info script]]]]
set case_folder [file join $repo tests cases study]
set scratch     [file join $repo build scratch study_test]

# engine.tcl, sourced by the bench, sets PDK and the background error handler
# for the whole interpreter, so both are put back for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
set saved_signoff [array get env SIGNOFF_*]

source [file join $repo bench energy_slice.tcl]

interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}

file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set case_ports [dict create]
foreach cell {flop buffer continued no_output two_inputs enable latch} {
    dict set case_ports $cell [chain::ports [slice::read_text [file join $case_folder cells.spice]] $cell]
}

# ------------------------------------------------------------------------------
# Ports and instances
# ------------------------------------------------------------------------------

foreach {name         cell       result} {
    flop              flop       {D PC Q Q_N VDD VSS}
    buffer            buffer     {X A VDD VSS}
    continued         continued  {D PC Q Q_N VDD VSS}
} {
    test study-ports-$name "ports of $cell" -body {
        dict get $case_ports $cell
    } -result $result
}

test study-ports-missing "a cell the netlist lacks" -body {
    chain::ports [slice::read_text [file join $case_folder cells.spice]] pterf_1
} -returnCodes error -result "no .subckt pterf_1"

test study-circuit-two "a flip-flop into a flip-flop" -body {
    slice::circuit {flop continued} $case_ports
} -result "xcell1 d pc n1 n1_n vddc vss flop
xcell2 n1 pc q q_n vddc vss continued
xloadq yq q vddl vss sg13g2_inv_1
xloadqn yqn q_n vddl vss sg13g2_inv_1
"

# A last cell without Q_N loads q alone, and leaves no net q_n to float.
test study-circuit-buffers "a flip-flop into two buffers" -body {
    slice::circuit {flop buffer buffer} $case_ports
} -result "xcell1 d pc n1 n1_n vddc vss flop
xcell2 n2 n1 vddc vss buffer
xcell3 q n2 vddc vss buffer
xloadq yq q vddl vss sg13g2_inv_1
"

foreach {name         cells             message} {
    no-output         {flop no_output}  "no_output has 0 ports of Q or X, not one"
    two-inputs        {two_inputs}      "two_inputs has 2 ports of D or A, not one"
    unknown-port      {enable}          "enable has a port EN that no slice net takes"
} {
    test study-circuit-$name "slice refused: $name" -body {
        slice::circuit $cells $case_ports
    } -returnCodes error -result $message
}

foreach {name         cells                 result} {
    two-phase         {flop continued}      continued
    buffers           {flop buffer buffer}  flop
} {
    test study-last-flop-$name "last flip-flop: $name" -body {
        slice::last_flop $cells $case_ports
    } -result $result
}

test study-last-flop-none "a slice of buffers" -body {
    slice::last_flop {buffer latch} $case_ports
} -returnCodes error -result "the slice buffer latch holds no flip-flop"

# pterf_1 as a slice of one must give the energy bench's own deck but for
# the instance's name, since the study's checks compare the two.
test study-deck-single "pterf_1 as a slice of one in the energy deck" -body {
    set saved [array get env SIGNOFF_*]
    array set env {SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_HEADER header.spice
                   SIGNOFF_NETLIST slices.spice SIGNOFF_VDD 1.20}
    set ports [dict create pterf_1 {D PC Q Q_N VDD VSS}]
    try {
        set own [bench::deck case pterf_1 toggle sine]
        set sliced [bench::deck case pterf_1 toggle sine 0 [slice::circuit pterf_1 $ports]]
    } finally {
        foreach name [array names env SIGNOFF_*] {
            unset env($name)
        }
        array set env $saved
    }
    list [expr {$own eq $sliced}] [expr {[lsort [split $own \n]] eq [lsort [split [string map {xcell1 xdut} $sliced] \n]]}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

set lef [file join $case_folder cells.lef]

foreach {name        macro        expected} {
    wide             wide_1       9.072
    tap-after-wide   wide_1_tap   1.8144
} {
    test study-lef-$name "LEF area of $macro" -body {
        near [char::macro_area $lef $macro] $expected 1e-9
    } -result ok
}

foreach {name        macro        message} {
    missing          narrow_1     "* holds 0 macros narrow_1, not one"
    twice            twice        "* holds 2 macros twice, not one"
    two-sizes        two_sizes    "*: macro two_sizes has 2 SIZE lines, not one"
    no-size          no_size      "*: macro no_size has 0 SIZE lines, not one"
    word             word_size    "*: macro word_size has 'SIZE 1.920 BY wide ;'"
    zero             zero_size    "*: macro zero_size has 'SIZE 0 BY 3.780 ;'"
    no-by            no_by        "*: macro no_by has 'SIZE 1.920 3.780 ;'"
    no-end           no_end       "*: macro no_end has no END"
} {
    test study-lef-$name "LEF area refused: $name" -body {
        char::macro_area $lef $macro
    } -returnCodes error -match glob -result $message
}

test study-lef-no-file "LEF file missing" -body {
    char::macro_area [file join $case_folder absent.lef] wide_1
} -returnCodes error -match glob -result "no LEF file *absent.lef"

# Hand count: pterf_1 13 and nterf_1 14 sites, sg13g2_dlygate4sd3_1 9 and
# sg13g2_dlygate4sd1_1 8 sites, sg13g2_dfrbp_1 29 sites, each site 0.48 um
# by the 3.78 um row. The second figure is the sum of the Liberty areas.
foreach {name         slice            sites} {
    two-phase         two_phase        27
    delay-cell        delay_cell       39
    kit               sg13g2_dfrbp_1   29
} {
    test study-area-$name "area of the $slice slice against a count of sites" -body {
        lassign [slice::areas [dict get $slice::slices $slice] typ_1p20V_25C] from_lef from_liberty
        set hand [expr {$sites * 0.48 * 3.78}]
        list [near $from_lef $hand 1e-9] [near $from_liberty $hand 1e-3]
    } -result {ok ok}
}

# ------------------------------------------------------------------------------
# Per-bit figures
# ------------------------------------------------------------------------------

set reference [dict create idle_0 20.0 idle_1 25.0 active 50.0 area 50.0]

# idle is the larger D value of the slice, and of the reference, in both
# orders; equal figures quote D at 0
foreach {name           idle_0  idle_1  quoted  idle} {
    d0-larger           0.8     0.5     0       0.8
    d1-larger           0.5     0.8     1       0.8
    equal               0.6     0.6     0       0.6
} {
    test study-row-idle-$name "quoted idle of a slice: $name" -body {
        set row [slice::row [dict create idle_0 $idle_0 idle_1 $idle_1 active 10.0 area 40.0] $reference]
        list [dict get $row idle_d] [dict get $row idle] [near [dict get $row idle_ratio] [expr {$idle / 25.0}] 1e-12]
    } -result [list $quoted $idle ok]
}

foreach {name           idle_0  idle_1} {
    d0-larger           25.0    20.0
    d1-larger           20.0    25.0
} {
    test study-row-reference-$name "idle ratio over the reference's larger idle: $name" -body {
        set base [dict create idle_0 $idle_0 idle_1 $idle_1 active 50.0 area 50.0]
        near [dict get [slice::row [dict create idle_0 0.5 idle_1 0.5 active 10 area 40] $base] idle_ratio] 0.02 1e-12
    } -result ok
}

test study-row-ratios "active and area ratios per bit" -body {
    set row [slice::row [dict create idle_0 0.5 idle_1 0.5 active 20.0 area 48.9888] $reference]
    list [near [dict get $row active_ratio] 0.4 1e-12] [near [dict get $row area_ratio] 0.979776 1e-12]
} -result {ok ok}

test study-row-reference-itself "the reference over itself" -body {
    set row [slice::row $reference $reference]
    lmap key {idle_ratio active_ratio area_ratio} {dict get $row $key}
} -result {1.0 1.0 1.0}

foreach {name           figures                                          base                                              message} {
    no-active           {idle_0 0.5 idle_1 0.5 area 40}                  {idle_0 20 idle_1 25 active 50 area 50}           "no figure active"
    word                {idle_0 0.5 idle_1 low active 10 area 40}        {idle_0 20 idle_1 25 active 50 area 50}           "no figure idle_1"
    reference-garbled   {idle_0 0.5 idle_1 0.5 active 10 area 40}        {idle_0 20 idle_1 25 active 5.0.0 area 50}        "no figure active"
    zero-active         {idle_0 0.5 idle_1 0.5 active 10 area 40}        {idle_0 20 idle_1 25 active 0 area 50}            "the reference's active figure is 0, no ratio"
    negative-idle       {idle_0 0.5 idle_1 0.5 active 10 area 40}        {idle_0 -2 idle_1 -1 active 50 area 50}           "the reference's idle figure is -1, no ratio"
} {
    test study-row-refused-$name "row refused: $name" -body {
        slice::row $figures $base
    } -returnCodes error -result $message
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

foreach {name           figure   second   limit   verdict} {
    inside-high         1.0999   1.0      10.0    passes
    past-high           1.1001   1.0      10.0    fails
    inside-low          0.9001   1.0      10.0    passes
    past-low            0.8999   1.0      10.0    fails
    past-one-pct        1.0101   1.0      1.0     fails
} {
    test study-check-$name "second simulation check: $name" -body {
        dict get [slice::check $figure $second fJ $limit] verdict
    } -result $verdict
}

test study-check-zero "a second figure of zero" -body {
    slice::check 1.0 0 fJ 10.0
} -returnCodes error -result "reference of zero"

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Rows of every slice at every corner, and passing checks
proc report_rows {} {
    set figures {
        two_phase       {idle_0 0.61 idle_1 0.65 active 27.5 area 48.9888}
        delay_cell      {idle_0 3.10 idle_1 4.20 active 45.0 area 70.7616}
        sg13g2_dfrbp_1  {idle_0 22.6 idle_1 21.9 active 58.1 area 52.6176}
    }
    set rows [dict create]
    foreach corner $slice::corners {
        dict for {name figure} $figures {
            dict set rows $corner $name [slice::row $figure [dict get $figures sg13g2_dfrbp_1]]
        }
    }
    return $rows
}

proc report_checks {} {
    return [dict create \
        two_phase_idle_d1_tank       [slice::check 0.65 0.64 fJ 10.0] \
        pterf_1_active_bench         [slice::check 13.886 13.886 fJ 1.0] \
        two_phase_area_liberty       [slice::check 48.9888 48.989 um2 1.0]]
}

set stamp "run of 2026-12-21 09:00 UTC, commit 0123abc"
set good_text [slice::report $stamp [report_rows] [report_checks]]
set good [write_file [file join $scratch good.txt] $good_text]

test study-report-read "a report read back" -body {
    set report [slice::read_report $good]
    set row [dict get $report rows slow_1p08V_125C delay_cell]
    list [dict get $report run] [dict get $report commit] [dict get $report changes] [dict get $report folder] \
        [dict get $row idle] [dict get $row idle_d] [dict get $row active_ratio] \
        [dict size [dict get $report checks]] [dict get $report checks pterf_1_active_bench unit]
} -result {{2026-12-21 09:00 UTC} 0123abc {} build/study 4.2000 1 0.77453 3 fJ}

test study-report-changes "a run with local changes names them" -body {
    set text [string map [list "commit 0123abc" "commit 0123abc with local changes to bench/energy_slice.tcl lib/vires_typ_1p20V_25C.lib"] $good_text]
    dict get [slice::read_report [write_file [file join $scratch changes.txt] $text]] changes
} -result {with local changes to bench/energy_slice.tcl lib/vires_typ_1p20V_25C.lib}

test study-report-stamp "the stamp of this checkout fits the report's header" -body {
    set text [string map [list $stamp [slice::stamp [clock seconds]]] $good_text]
    regexp {^[0-9a-f]{7,40}$} [dict get [slice::read_report [write_file [file join $scratch stamp.txt] $text]] commit]
} -result 1

# Each variant changes one line of the good report.
set row_line [lindex [regexp -inline -line {^two_phase\s+fast\S+.*$} $good_text] 0]
set check_line [lindex [regexp -inline -line {^pterf_1_active_bench .*$} $good_text] 0]
foreach {name           from                     to                                                    message} {
    no-header           {# hold_remedies.txt}    {# hold_remedy.txt}                                   "* does not name its run"
    no-commit           {commit 0123abc}         {commit HEAD}                                         "* does not name its run"
    garbled-figure      { 27.5000 }              { 27.5x00 }                                           "*: '27.5x00' is not a number in *"
    idle-d              {      1    27.5000}     {      2    27.5000}                                  "*: idle D value '2' in *"
    short-row           { 27.5000 }              { }                                                   "*: unreadable line 'two_phase *"
    wrong-ratio         { 0.47332 }              { 0.47000 }                                           "*: active ratio of two_phase at * is 0.47000, not 0.47332"
    check-fails         $check_line              {[string map {passes fails} $check_line]}            "*: check pterf_1_active_bench differs by 0.000%, limit 1.0% (fails)"
    check-past-limit    $check_line              {[regsub { 0\.000 } $check_line { 1.001 }]}          "*: check pterf_1_active_bench differs by 1.001%, limit 1.0% (passes)"
    check-unit          $check_line              {[string map {" fJ " " pJ "} $check_line]}           "*: unreadable line 'pterf_1_active_bench *"
    stray-line          {# second simulations}   {second simulations}                                  "*: unreadable line 'second simulations*"
    no-row              $row_line\n              {}                                                    "* has no row of two_phase at fast_1p32V_m40C"
    two-rows            $row_line                $row_line\n$row_line                                  "*: two rows of two_phase at fast_1p32V_m40C"
    no-bench-check      $check_line\n            {}                                                    "* has no bench check"
} {
    test study-report-refused-$name "report refused: $name" -body {
        set text [string map [list [subst $from] [subst $to]] $good_text]
        if {$text eq $good_text} {
            error "the variant left the report as it was"
        }
        slice::read_report [write_file [file join $scratch $name.txt] $text]
    } -returnCodes error -match glob -result $message
}

foreach {name           text                                                  message} {
    empty               ""                                                    "* does not name its run"
    log-text            "energy_slice: checks failed: two_phase_active_tank"  "* does not name its run"
} {
    test study-report-refused-$name "report refused: $name" -body {
        slice::read_report [write_file [file join $scratch $name.txt] $text]
    } -returnCodes error -match glob -result $message
}

test study-report-missing "no report" -body {
    slice::read_report [file join $scratch absent.txt]
} -returnCodes error -match glob -result "no study report *absent.txt (run make study)"

# ------------------------------------------------------------------------------
# Cases and command line
# ------------------------------------------------------------------------------

test study-cases "nine cases a corner, eighteen at the check corner" -body {
    set counts {}
    foreach corner $slice::corners {
        set names [lmap case [slice::cases $corner] {lindex $case 0}]
        lappend counts [llength $names] [llength [lsort -unique [lmap name $names {slice::folder_name $name}]]]
    }
    set counts
} -result {18 18 9 9 9 9}

foreach {name      words} {
    none           {}
    two            {a.txt b.txt}
} {
    test study-command-$name "bench refuses: $name" -body {
        set status [catch {exec tclsh [file join $repo bench energy_slice.tcl] {*}$words} message]
        list $status $message
    } -result {1 {energy_slice: usage: energy_slice.tcl REPORT}}
}

# ------------------------------------------------------------------------------
# Two-phase slice in a simulation
# ------------------------------------------------------------------------------

# The active two-phase slice at the typical corner, ten cycles, on the
# extracted netlists. Its output must follow D after nterf_1's falling PC
# midpoints within a quarter period, so that a pterf_1 stage may see it;
# timed from pterf_1's rising midpoints it lies half a period later.
test study-two-phase-simulated "two-phase slice shifts on the falling edge" -body {
    set folder [file join $scratch two_phase]
    file mkdir $folder
    set saved [list $bench::cycles $bench::settle $bench::probes [array get env SIGNOFF_*]]
    set vdd [bench::outside_signoff typ_1p20V_25C [slice::netlist $folder] $folder]
    set bench::cycles 10
    set bench::settle 4
    set bench::probes {v(q)}
    try {
        set cells [dict get $slice::slices two_phase]
        write_file [file join $folder deck.sp] [bench::deck two_phase pterf_1 toggle sine 0 [slice::circuit $cells [slice::all_ports]]]
        file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set env(PDK) ihp-sg13g2
        exec sh -c "cd '$folder' && ngspice -b deck.sp > run.txt 2>&1"
        set wave [energy::read_wave [file join $folder wave.txt]]
        set falling [bench::output_delay $wave $vdd nterf_1]
        set rising [bench::output_delay $wave $vdd pterf_1]
        set quarter [expr {0.25 / $bench::frequency}]
    } finally {
        lassign $saved bench::cycles bench::settle bench::probes signoff
        foreach name [array names env SIGNOFF_*] {
            unset env($name)
        }
        array set env $signoff
        if {$saved_pdk eq ""} {
            unset -nocomplain env(PDK)
        } else {
            set env(PDK) $saved_pdk
        }
    }
    list [expr {$falling > 0 && $falling < $quarter}] [near $rising [expr {$falling + 2 * $quarter}] 1e-6]
} -result {1 ok}

# ------------------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------------------

foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
array set env $saved_signoff

cleanupTests
