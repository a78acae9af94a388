# ------------------------------------------------------------------------------
# sizing.test              Tests of the sense-device sizing sweep
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo        [file dirname [file dirname [file normalize [info script]]]]
set case_folder [file join $repo tests cases sizing]
set scratch     [file join /tmp sizing_test_[pid]]

# engine.tcl, sourced by the sweep, sets PDK and the background error
# handler for the whole interpreter, so both are put back at the end.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
set saved_signoff [array get env SIGNOFF_*]

set here [file join $repo bench]
set root $repo
source [file join $repo bench sizing.tcl]

file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::case_folder $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Parameters of one device line of a netlist text, as a dict
proc device {text name} {
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $name} {
            set parameters [dict create]
            foreach field [lrange $fields 6 end] {
                regexp {^(\w+)=(\S+)$} $field -> key value
                dict set parameters $key [sizing::value $value]
            }
            return $parameters
        }
    }
    return -code error "no device $name"
}

proc near {value expected} {
    if {abs($value - $expected) <= 1e-6 * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

foreach {name text expected} {
    femto   57f     57e-15
    pico    0.168p  0.168e-12
    micro   0.68u   0.68e-6
    plain   1.5e-3  1.5e-3
    upper   2U      2e-6
} {
    test sizing-value-$name "SPICE number $text" -body {
        near [sizing::value $text] $expected
    } -result ok
}

foreach {name text} {word wide empty {} unit 3meg} {
    test sizing-value-$name "'$text' is refused" -body {
        sizing::value $text
    } -returnCodes error -match glob -result "*is not a SPICE number"
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test sizing-roles "each sense device takes its role, others none" -body {
    set roles {}
    foreach line [split [read_case sense.spice] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $fields 0]]} {
            lappend roles [lindex $fields 0] [sizing::role $fields]
        }
    }
    set roles
} -result {X4 pair X5 sense X6 pair X9 sense X14 {}}

# The nTERF pair is NMOS on PC and its sense devices PMOS; a PMOS on PC is
# neither, and the pTERF roles do not hold there.
proc nterf_roles {cell} {
    sizing::select $cell
    set roles {}
    try {
        foreach line [split [read_case sense_nterf.spice] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[string match X* [lindex $fields 0]]} {
                lappend roles [lindex $fields 0] [sizing::role $fields]
            }
        }
    } finally {
        sizing::select pterf_1
    }
    return $roles
}

test sizing-roles-nterf "the nTERF devices take their roles" -body {
    nterf_roles nterf_1
} -result {X4 pair X5 sense X6 pair X9 sense X7 {} X14 {}}

test sizing-roles-nterf-as-pterf "nTERF devices read as pTERF take no role but the PC PMOS" -body {
    nterf_roles pterf_1
} -result {X4 {} X5 {} X6 {} X9 {} X7 pair X14 {}}

test sizing-select-unknown "a cell without a sweep is refused" -body {
    sizing::select sg13g2_dfrbp_1
} -returnCodes error -result {no sweep for cell 'sg13g2_dfrbp_1'}

test sizing-resize-widths "pair and sense devices take their new widths" -body {
    set text [sizing::resize [read_case sense.spice] {pair 0.30 sense 0.42}]
    lmap name {X4 X6 X5 X9 X14} {format %.3g [expr {[dict get [device $text $name] w] * 1e6}]}
} -result {0.3 0.3 0.42 0.42 0.3}

test sizing-resize-areas "diffusion areas scale with the width" -body {
    set text [sizing::resize [read_case sense.spice] {pair 0.30 sense 0.42}]
    list [near [dict get [device $text X4] ad] [expr {55.5e-15 * 2}]] \
         [near [dict get [device $text X9] as] [expr {65.99999e-15 * 1.4}]]
} -result {ok ok}

test sizing-resize-perimeters "perimeters grow by twice the change" -body {
    set text [sizing::resize [read_case sense.spice] {pair 0.30 sense 0.42}]
    list [near [dict get [device $text X4] pd] 1.04e-6] \
         [near [dict get [device $text X5] ps] 1.58e-6]
} -result {ok ok}

test sizing-resize-narrower "a narrower sense device shrinks its area" -body {
    set text [sizing::resize [read_case sense.spice] {sense 0.15}]
    list [near [dict get [device $text X5] ad] 33e-15] \
         [near [dict get [device $text X5] pd] 0.44e-6] \
         [format %.3g [expr {[dict get [device $text X4] w] * 1e6}]]
} -result {ok ok 0.15}

test sizing-resize-other-lines "capacitors and other devices are kept" -body {
    set text [sizing::resize [read_case sense.spice] {pair 0.22 sense 0.22}]
    list [regexp -line {^Cw14 PC x 8.978e-17$} $text] \
         [regexp -line {^X14 VSS D d_b VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0$} $text]
} -result {1 1}

foreach {name file pattern} {
    one-pair      one_pair.spice      {the netlist has 1 pair devices, not 2}
    garbled       garbled.spice       {'wide' is not a SPICE number}
    no-perimeter  no_perimeter.spice  {X9 has no ps}
} {
    test sizing-resize-$name "$file is refused" -body {
        sizing::resize [read_case $file] {pair 0.30 sense 0.30}
    } -returnCodes error -result $pattern
}

# ------------------------------------------------------------------------------
# Held node
# ------------------------------------------------------------------------------

# A bench wave over twelve cycles, D at level d_volts (a lambda of time), X
# and Y flat at their rest levels but for one bump on either node.
proc held_wave {d_volts bump_node bump_time bump_volts {rest 0.0}} {
    set period [expr {1.0 / $bench::frequency}]
    set step [expr {$period / 400}]
    set wave [dict create]
    foreach name {time v(d) v(xdut.x) v(xdut.y)} {
        dict set wave $name {}
    }
    for {set k 0} {$k <= 12 * 400} {incr k} {
        set t [expr {$k * $step}]
        set bump [expr {$rest + (abs($t - $bump_time) < $step / 2 ? $bump_volts : 0.0)}]
        dict lappend wave time $t
        dict lappend wave v(d) [apply $d_volts $t]
        dict lappend wave v(xdut.x) [expr {$bump_node eq "x" ? $bump : $rest}]
        dict lappend wave v(xdut.y) [expr {$bump_node eq "y" ? $bump : $rest}]
    }
    return $wave
}

set bench::cycles 12
set bench::settle 4
set period [expr {1.0 / $bench::frequency}]
set tenth  [expr {$period * acos(0.8) / (2 * acos(-1))}]
set high   {{t} {expr {1.2}}}
set low    {{t} {expr {0.0}}}

foreach {name d node offset expected} {
    high-y-counted    high  y  0.5    0.3
    high-x-ignored    high  x  0.5    0.0
    low-x-counted     low   x  0.5    0.3
    low-y-ignored     low   y  0.5    0.0
    before-tenth      high  y  -0.05  0.0
    just-after-tenth  high  y  0.05   0.3
    falling-half      high  y  5.0    0.0
} {
    test sizing-held-$name "held node: D $d, bump on $node" -body {
        set at [expr {6 * $period + $tenth + $offset * $tenth}]
        set wave [held_wave [set $d] $node $at 0.3]
        format %.3f [sizing::held_peak $wave 1.2]
    } -result [format %.3f $expected]
}

# nterf_1 holds its nodes at VDD and captures on the falling half, which
# starts half a period after the rising one
foreach {name d node offset expected} {
    high-y-counted    high  y  0.5    0.3
    high-x-ignored    high  x  0.5    0.0
    low-x-counted     low   x  0.5    0.3
    before-tenth      high  y  -0.05  0.0
    just-after-tenth  high  y  0.05   0.3
    rising-half       high  y  -5.0   0.0
} {
    test sizing-held-nterf-$name "held node of nterf_1: D $d, dip on $node" -body {
        set at [expr {6.5 * $period + $tenth + $offset * $tenth}]
        set wave [held_wave [set $d] $node $at -0.3 1.2]
        sizing::select nterf_1
        try {
            format %.3f [sizing::held_peak $wave 1.2]
        } finally {
            sizing::select pterf_1
        }
    } -result [format %.3f $expected]
}

test sizing-held-settling-cycle "a bump in a settling cycle is not counted" -body {
    set wave [held_wave $high y [expr {2 * $period + 2 * $tenth}] 0.3]
    format %.3f [sizing::held_peak $wave 1.2]
} -result 0.000

test sizing-held-follows-d "the held node follows D from cycle to cycle" -body {
    set toggling [list {t} [list expr "int(\$t / $period) % 2 ? 1.2 : 0.0"]]
    set odd [held_wave $toggling y [expr {5 * $period + 2 * $tenth}] 0.3]
    set even [held_wave $toggling y [expr {6 * $period + 2 * $tenth}] 0.3]
    list [format %.3f [sizing::held_peak $odd 1.2]] [format %.3f [sizing::held_peak $even 1.2]]
} -result {0.300 0.000}

test sizing-held-no-node "a wave without the sense nodes fails" -body {
    set wave [held_wave $high y 0 0]
    dict unset wave v(xdut.x)
    sizing::held_peak $wave 1.2
} -returnCodes error -result {the waveform has no vector v(xdut.x)}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

proc figures {late held setup {scan 0}} {
    dict create idle_fj 0.3 late_fj $late held_v $held setup_ps $setup scan $scan
}

foreach {name late held setup scan expected} {
    inside          9.999   0.2499  300.0  0  {}
    late-at-limit   10.0    0.1     0      0  {{late change 10.00 fJ}}
    held-at-limit   1.0     0.25    0      0  {{held node 0.250 V}}
    setup-past      1.0     0.1     300.1  0  {{setup 300 ps}}
    scan-one        1.0     0.1     0      1  {{1 wrong captures in the scan}}
    all-four        12.0    0.3     400    7  {{late change 12.00 fJ} {held node 0.300 V} {setup 400 ps} {7 wrong captures in the scan}}
} {
    test sizing-failures-$name "limits: late $late fJ, held $held V, setup $setup ps, scan $scan" -body {
        sizing::failures [figures $late $held $setup $scan] 3.0
    } -result $expected
}

foreach {name figures message} {
    missing  {late_fj 1 held_v 0.1}                     {no figure setup_ps}
    garbled  {late_fj 1 held_v nan setup_ps 0 scan 0}   {no figure held_v}
    no-scan  {late_fj 1 held_v 0.1 setup_ps 0}          {no figure scan}
} {
    test sizing-failures-$name "a $name figure fails" -body {
        sizing::failures $figures 3.0
    } -returnCodes error -result $message
}

proc point {typ_idle {fast_late 1.0}} {
    dict create \
        typ_1p20V_25C   [dict create idle_fj $typ_idle late_fj 1.0 held_v 0.1 setup_ps 0 scan 0] \
        slow_1p08V_125C [dict create idle_fj 9.9 late_fj 1.0 held_v 0.1 setup_ps 0 scan 0] \
        fast_1p32V_m40C [dict create idle_fj 9.9 late_fj $fast_late held_v 0.1 setup_ps 0 scan 0]
}

test sizing-choose-least-first "the least idle energy wins, listed first" -body {
    sizing::choose [dict create {0.15 0.30} [point 0.2] {0.30 0.42} [point 0.3]] 3.0
} -result {0.15 0.30}

test sizing-choose-least-second "the least idle energy wins, listed second" -body {
    sizing::choose [dict create {0.30 0.42} [point 0.3] {0.15 0.30} [point 0.2]] 3.0
} -result {0.15 0.30}

test sizing-choose-failing-least "a point failing at one corner is passed over" -body {
    sizing::choose [dict create {0.15 0.30} [point 0.2 10.0] {0.30 0.42} [point 0.3]] 3.0
} -result {0.30 0.42}

test sizing-choose-none "no passing point is an error" -body {
    sizing::choose [dict create {0.15 0.30} [point 0.2 10.0]] 3.0
} -returnCodes error -result {no point passes at every corner}

test sizing-choose-no-typical "a point without the selection corner fails" -body {
    sizing::choose [dict create {0.15 0.30} [dict create fast_1p32V_m40C [dict create idle_fj 1 late_fj 1 held_v 0.1 setup_ps 0 scan 0]]] 3.0
} -returnCodes error -result {point 0.15 0.30 has no figures at typ_1p20V_25C}

test sizing-report-order "failures are listed in corner order, whatever order they arrived in" -body {
    set late [dict create idle_fj 0.3 late_fj 11.0 held_v 0.1 setup_ps 0 scan 0]
    set results [dict create {0.30 0.15} [dict create \
        fast_1p32V_m40C $late slow_1p08V_125C $late typ_1p20V_25C $late] {0.15 0.15} [point 0.2]]
    set text [sizing::report $results {0.15 0.15} 3.0 test "pair 0.15 um, pull-downs 0.15 um"]
    regexp -line {^0.30 +0.15 .*fails: late change 11.00 fJ at typ_1p20V_25C, late change 11.00 fJ at slow_1p08V_125C, late change 11.00 fJ at fast_1p32V_m40C$} $text
} -result 1

test sizing-report-missing-corner "a point without figures at one corner stops the report" -body {
    set results [dict create {0.15 0.15} [dict remove [point 0.2] slow_1p08V_125C]]
    sizing::report $results {0.15 0.15} 3.0 test "pair 0.15 um, pull-downs 0.15 um"
} -returnCodes error -result {point 0.15 0.15 has no figures at slow_1p08V_125C}

test sizing-report-verdicts "the report marks the choice and names each failure" -body {
    set results [dict create {0.15 0.30} [point 0.2 10.5] {0.30 0.42} [point 0.3]]
    set text [sizing::report $results {0.30 0.42} 3.0 test "pair 0.15 um, pull-downs 0.30 um"]
    list [regexp -line {^0.15 +0.30 .*fails: late change 10.50 fJ at fast_1p32V_m40C$} $text] \
         [regexp -line {^0.30 +0.42 .*chosen$} $text]
} -result {1 1}

# ------------------------------------------------------------------------------
# Sweep of a named cell
# ------------------------------------------------------------------------------

# Cell and jobs that sizing::main hands to its workers, after the other cell
# was selected: the cell, the count of jobs, their sense widths and the count
# of run folders outside the cell's own. A stand-in worker records the jobs
# and stops the sweep. The root is moved to a scratch folder, because main
# clears the cell's build folder.
proc sweep_jobs {name from} {
    set folder [file join /tmp sizing_main_[pid]]
    file delete -force $folder
    file mkdir $folder
    set saved_root $::root
    set ::root $folder
    sizing::select $from
    rename sizing::spawn ::product_spawn
    proc sizing::spawn {job} {
        set ::swept [list $sizing::cell $sizing::pending]
        set sizing::failure "stand-in worker"
        after 0 {set ::sizing::done 1}
    }
    set ::swept {}
    try {
        set status [catch {sizing::main [list $name [file join $folder report.txt]]} message]
    } finally {
        rename sizing::spawn {}
        rename ::product_spawn sizing::spawn
        set ::root $saved_root
        sizing::select pterf_1
    }
    lassign $::swept cell jobs
    set outside [lmap job $jobs {
        expr {[string match [file join $folder build sizing $name *] [lindex $job 3]] ? [continue] : [lindex $job 3]}
    }]
    set senses [lsort -unique -real [lmap job $jobs {lindex $job 2}]]
    file delete -force $folder
    return [list $status $message $cell [llength $jobs] $senses [llength $outside]]
}

foreach {name          cell      from      senses} {
    nterf-after-pterf  nterf_1   pterf_1   {0.30 0.42 0.60 0.80}
    pterf-after-nterf  pterf_1   nterf_1   {0.15 0.22 0.30 0.42}
} {
    test sizing-main-$name "the sweep of $cell sweeps $cell's widths, $from selected before" -body {
        sweep_jobs $cell $from
    } -result [list 1 {stand-in worker} $cell 36 $senses 0]
}

test sizing-main-unknown "a sweep of a cell without widths is refused" -body {
    lrange [sweep_jobs sg13g2_dfrbp_1 nterf_1] 0 2
} -result {1 {no sweep for cell 'sg13g2_dfrbp_1'} {}}

# ------------------------------------------------------------------------------
# Capture scan
# ------------------------------------------------------------------------------

proc scan_figures {q3 q4 q6 q7} {
    dict create q3 $q3 q4 $q4 q6 $q6 q7 $q7
}

foreach {name old q3 q4 q6 q7 errors} {
    rails-up            0  1.2     1.2  0.0     0.0  0
    rails-down          1  0.0     0.0  1.2     1.2  0
    at-limits-up        0  1.08    1.2  0.12    0.0  0
    at-limits-down      1  0.12    0.0  1.08    1.2  0
    past-high-up        0  1.0799  1.2  0.0     0.0  1
    past-low-up         0  1.2     1.2  0.1201  0.0  1
    past-high-down      1  0.0     0.0  1.2     1.0799  1
    past-low-down       1  0.0     0.1201  1.2  1.2  1
    never-moved-up      0  0.0     0.0  0.0     0.0  2
    never-moved-down    1  1.2     1.2  1.2     1.2  2
} {
    test sizing-scan-errors-$name "wrong captures, D from $old: $q3 $q4 $q6 $q7" -body {
        sizing::scan_errors [scan_figures $q3 $q4 $q6 $q7] $old 1.2
    } -result $errors
}

test sizing-scan-errors-missing "a deck without a reading fails" -body {
    sizing::scan_errors [dict create q3 1.2 q4 1.2 q6 0.0] 0 1.2
} -returnCodes error -match glob -result {*q7*}

# D's 50% times and the PC level at time zero of a scan deck at 333 MHz
proc scan_times {cell step} {
    set char::corner typ_1p20V_25C
    set char::netlist [file join $::repo cells $cell $cell.spice]
    char::cell $cell
    set text [sizing::scan_deck scan_check 0.886 $step 0]
    regexp -line {^vd d 0 pwl\((.*)\)$} $text -> d
    regexp -line {^vpc pc 0 pwl\((.*)\)$} $text -> pc
    set times {}
    foreach {first low second high} [lrange $d 2 end] {
        lappend times [format %.4f [expr {([string trimright $first n] + [string trimright $second n]) / 2}]]
    }
    list $times [lindex $pc 1]
}

foreach {cell step start} {pterf_1 1 0 pterf_1 12 0 nterf_1 6 1.2} {
    test sizing-scan-deck-$cell-$step "D moves $step twelfths of a period before edges 3 and 6 of $cell" -body {
        set period [char::period 0.886]
        set expected {}
        foreach edge {3 6} {
            lappend expected [format %.4f [expr {0.2 + $edge * $period + $period / 4 - $step * $period / 12}]]
        }
        set found [scan_times $cell $step]
        list [expr {[lindex $found 0] eq $expected ? "ok" : "[lindex $found 0] against $expected"}] \
             [format %.1f [lindex $found 1]]
    } -result [list ok [format %.1f $start]]
}

# Finding S4: the mirrored holding widths store nothing when D changes more
# than half a period before the falling edge, and the scan must show it. The
# cell as drawn stores at the same step.
proc scan_run {netlist step} {
    set char::corner  typ_1p20V_25C
    set char::netlist $netlist
    set char::rundir  [file join $::scratch scan]
    set char::limit   500
    set char::runs    0
    file mkdir $char::rundir
    char::cell nterf_1
    set ::scan_result ""
    char::run_all [list [list apply {{step} {
        set name scan_$step
        set figures [char::run $name [sizing::scan_deck $name 0.886 $step 0] {q3 q4 q6 q7}]
        set ::scan_result [sizing::scan_errors $figures 0 [char::vdd]]
    }} $step]]
    return $::scan_result
}

test sizing-scan-holding-widths "the S4 widths fail the scan at nine twelfths, pass at three" -body {
    set holding [file join $case_folder holding_nterf.spice]
    list [expr {[scan_run $holding 9] > 0}] [scan_run $holding 3]
} -result {1 0}

test sizing-scan-drawn "nterf_1 as drawn stores at nine twelfths" -body {
    scan_run [file join $repo build extracted nterf_1.spice] 9
} -result 0

# ------------------------------------------------------------------------------
# Second account of a sweep point
# ------------------------------------------------------------------------------

# One point at the typical corner on the extracted netlist, with a scan of
# two steps at 333 MHz so that the point stays short. The late and active
# decks are run again with ngspice's own measures, the integral of the
# cell's VDD and PC power over the measured cycles, and the idle deck
# with the held node's maximum over each capture window. Both must agree with
# the sweep's figures within 2%.
proc measured_deck {folder name pattern measures} {
    set text [bench::deck $name pterf_1 $pattern sine]
    set text [string map [list "echo \"vires done 1\"" "$measures\necho \"vires done 1\""] $text]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set log [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^vires (\w+) (\S+)$} $log] {
        dict set figures $key $value
    }
    return $figures
}

test sizing-second-account "late-change energy and held node against ngspice's own measures" -body {
    set folder [file join $scratch point]
    set saved [list $sizing::scan_transitions $sizing::scan_steps $char::workers]
    set sizing::scan_transitions 0.886
    set sizing::scan_steps 2
    set char::workers 4
    try {
        set figures [sizing::measure typ_1p20V_25C 0.15 0.30 $folder]
    } finally {
        lassign $saved sizing::scan_transitions sizing::scan_steps char::workers
    }
    set period [expr {1.0 / $bench::frequency}]
    set from [expr {$bench::settle * $period}]
    set to [expr {$bench::cycles * $period}]

    set measures "let supply_power = -$::env(SIGNOFF_VDD) * i(vcell) - v(pc) * i(vpc)\n"
    append measures "meas tran supply_energy integ supply_power from=$from to=$to\n"
    append measures "echo \"vires supply_energy \$&supply_energy\""
    set late [measured_deck [file join $folder late_check] late late $measures]
    set active [measured_deck [file join $folder active_check] active toggle $measures]
    set second_late [expr {([dict get $late supply_energy] - [dict get $active supply_energy])
                           / ($bench::cycles - $bench::settle) * 1e15}]

    set measures {}
    for {set cycle $bench::settle} {$cycle < $bench::cycles} {incr cycle} {
        set start [expr {$cycle * $period + $tenth}]
        set stop [expr {($cycle + 0.5) * $period}]
        append measures "meas tran held$cycle max v(xdut.y) from=$start to=$stop\n"
        append measures "echo \"vires held$cycle \$&held$cycle\"\n"
    }
    set idle [measured_deck [file join $folder idle_check] idle_1 1 $measures]
    set second_held [tcl::mathfunc::max {*}[dict values [dict filter $idle key held*]]]
    set wave [energy::read_wave [file join $folder idle_1 wave.txt]]
    set first_held [sizing::held_peak $wave 1.2]

    puts [format "    late change at pterf_1 0.15/0.30, tt: sweep %.3f fJ, own measures %.3f fJ; scan %s wrong" \
        [dict get $figures late_fj] $second_late [dict get $figures scan]]
    list [expr {abs($second_late - [dict get $figures late_fj]) <= 0.02 * abs($second_late)}] \
         [expr {$second_late > 1.0}] \
         [expr {abs($second_held - $first_held) <= max(0.02 * abs($second_held), 0.0005)}] \
         [dict get $figures scan]
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------------------

interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
array set env $saved_signoff
file delete -force $scratch
cleanupTests
