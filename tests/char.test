# ------------------------------------------------------------------------------
# char.test                Tests of the characteriser
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo         [file dirname [file dirname [file normalize [info script]]]]
set case_folder  [file join $repo tests cases char]
set netlist      [file join $repo build extracted pterf_1.spice]
set typical_lib  [file join $repo lib vires_typ_1p20V_25C.lib]
set scratch      [file join /tmp char_test_[pid]]

# engine.tcl sets PDK and the background error handler for the whole
# interpreter, so both are put back at the end for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]

source [file join $repo char engine.tcl]
source [file join $repo char flipflop.tcl]
source [file join $repo char verilog.tcl]

file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

proc pass_below {threshold x} {expr {$x <= $threshold}}
proc pass_above {threshold x} {expr {$x >= $threshold}}
proc never_passes {x} {return 0}
proc always_passes {x} {return 1}

# "ok" when the result passes and lies within 2 ps of the threshold
proc bisect_case {sense pass_at fail_at threshold} {
    set result [char::bisect [list pass_$sense $threshold] $pass_at $fail_at 0.002]
    set gap [expr {$sense eq "below" ? $threshold - $result : $result - $threshold}]
    if {[pass_$sense $threshold $result] && $gap <= 0.002} {
        return ok
    }
    return "result $result for threshold $threshold"
}

foreach {name                sense  pass_at  fail_at  threshold} {
    inside-resolution        below  0.0      0.08     0.0019
    past-resolution          below  0.0      0.08     0.0021
    near-fail-bound          below  0.0      0.08     0.0799
    on-midpoint              below  0.0      0.08     0.04
    bracket-inside           below  0.0      0.0019   0.001
    bracket-past             below  0.0      0.0021   0.0015
    above-inside-resolution  above  0.08     0.0      0.0781
    above-past-resolution    above  0.08     0.0      0.0779
    above-bracket-inside     above  0.0019   0.0      0.001
    equal-bounds             below  0.1      0.1      0.3
    widen-pass-below         below  -0.04    0.04     -0.5
    widen-fail-below         below  -0.04    0.04     0.5
    widen-pass-above         above  0.04     -0.04    0.5
    widen-fail-above         above  0.04     -0.04    -0.5
} {
    test bisect-$name "bisect, pass $sense $threshold from $pass_at, $fail_at" \
        -body [list bisect_case $sense $pass_at $fail_at $threshold] -result ok
}

foreach {name            trial                         message} {
    never-passes         never_passes                  {no passing point found}
    never-fails          always_passes                 {no failing point found}
    out-of-reach         {pass_below 10.0}             {no failing point found}
} {
    test bisect-$name "bisect raises an error" \
        -body [list char::bisect $trial 0.0 0.08 0.002] -returnCodes error -result $message
}

# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

set chatter "Circuit: * capture\nNo. of Data Rows : 6464\n"

foreach {name         log                                     expected   code  result} {
    good              "vires tq 4.1e-10\nvires qend 1.19996"  {tq qend}  0     {tq 4.1e-10 qend 1.19996}
    ngspice-format    "vires tq 5E-10\nvires qend 1.2"        {tq qend}  0     {tq 5E-10 qend 1.2}
    optional-empty    "vires tq 4.1e-10\nvires tback "        {tq}       0     {tq 4.1e-10}
    optional-bare     "vires tback\nvires qend 1.2"           {qend}     0     {qend 1.2}
    required-missing  "vires qend 1.2"                        {tq qend}  1     {tq is missing}
    required-empty    "vires tq \nvires qend 1.2"             {tq qend}  1     {tq printed no figure}
    garbled-dots      "vires tq 1.2.3\nvires qend 1.2"        {tq qend}  1     {tq printed no figure}
    garbled-trailing  "vires tq 4e-10 s\nvires qend 1.2"      {tq qend}  1     {tq printed no figure}
    optional-garbled  "vires tback x\nvires qend 1.2"         {qend}     1     {tback printed no figure}
} {
    test parse-$name "parse, $name" -body [list char::parse "$chatter$log\n" $expected] \
        -returnCodes $code -result $result
}

# Tcl takes nan and inf for doubles, so they pass as figures.
foreach {name              log                      expected} {
    garbled-nan            "vires tq nan"           {tq}
    garbled-inf            "vires tq inf"           {tq}
} {
    test parse-$name "parse, $name" \
        -body [list char::parse "$chatter$log\n" $expected] \
        -returnCodes error -match glob -result *
}

# ------------------------------------------------------------------------------
# Larger of two figures
# ------------------------------------------------------------------------------

foreach command {char::larger verilog::larger} {
    foreach {name            first   second  larger} {
        first-larger         0.5     -0.2    0.5
        second-larger        -0.2    0.5     0.5
        both-negative        -0.3    -0.1    -0.1
        exponents            1e-3    2e-4    1e-3
    } {
        test $command-$name "$command $first $second" \
            -body [list expr "\[$command $first $second\] == $larger"] -result 1
    }

    foreach {name            first   second} {
        word-first           abc     0.1
        word-second          0.1     abc
        empty                {}      0.1
    } {
        test $command-$name "$command raises an error" \
            -body [list $command $first $second] \
            -returnCodes error -result "larger of '$first' and '$second'"
    }

    foreach {name            first   second} {
        nan-first            nan     0.1
        nan-second           0.1     nan
    } {
        test $command-$name "$command raises an error" \
            -body [list $command $first $second] \
            -returnCodes error -result "larger of '$first' and '$second'"
    }
}

# ------------------------------------------------------------------------------
# Netlist ports
# ------------------------------------------------------------------------------

proc cell_case {file pattern} {
    set char::netlist [file join $::case_folder $file]
    set code [catch {char::cell pterf_1} message]
    list $code [regexp -- $pattern $message]
}

foreach {name         file                pattern} {
    missing           absent.spice        {^no netlist .*absent\.spice$}
    garbled           garbled.spice       {garbled\.spice has no \.subckt pterf_1$}
    other-cell        other_cell.spice    {other_cell\.spice has no \.subckt pterf_1$}
    missing-port      missing_port.spice  {missing_port\.spice: pterf_1 has no port Q_N$}
} {
    test cell-$name "cell, $name netlist" -body [list cell_case $file $pattern] -result {1 1}
}

test cell-extracted "cell, ports of the extracted netlist" -body {
    set char::netlist $netlist
    char::cell pterf_1
    set char::ports
} -result {D PC Q Q_N VDD VSS}

# The port line is read up to its end only: with every port on a "+" line,
# the "+" is taken for a port and the deck's instance gets seven nodes.
test cell-continued "cell, ports on a continuation line" -body {
    set char::netlist [file join $case_folder continued.spice]
    char::cell pterf_1
    set char::ports
} -result {D PC Q Q_N VDD VSS}

test cell-unknown "cell, a cell the characteriser does not know" -body {
    set char::netlist $netlist
    char::cell sg13g2_dfrbp_1
} -returnCodes error -result {sg13g2_dfrbp_1 is not a TERF cell of the characteriser}

# ------------------------------------------------------------------------------
# Capture edge
# ------------------------------------------------------------------------------

# PC levels of the source line for points drawn for a rising-edge cell
proc pc_levels {cell points} {
    set char::corner typ_1p20V_25C
    set char::netlist [file join $::repo cells $cell $cell.spice]
    char::cell $cell
    regexp {^vpc pc 0 pwl\((.*)\)\n$} [char::pc_source $points] -> text
    lmap {time volts} $text {format %.3f $volts}
}

foreach {cell edge levels} {
    pterf_1  rising   {0.000 1.200 0.300}
    nterf_1  falling  {1.200 0.000 0.900}
} {
    test capture-edge-$cell "$cell captures on the $edge edge" -body {
        pc_levels $cell {0 0 1 1.2 2 0.3}
        set char::edge
    } -result $edge

    test capture-source-$cell "PC levels of $cell" -body {
        pc_levels $cell {0 0 1 1.2 2 0.3}
    } -result $levels
}

# ------------------------------------------------------------------------------
# Characteriser main and worker pool
# ------------------------------------------------------------------------------

# Runs char.tcl from an empty folder, so that its relative build/ paths
# land in the scratch folder; returns exit status and merged output.
proc run_main {args} {
    set folder [file join $::scratch main]
    file delete -force $folder
    file mkdir $folder
    set home [pwd]
    cd $folder
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] [file join $::repo char char.tcl] {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
        }
    } finally {
        cd $home
    }
    list $status $output
}

proc fresh_pool {workers} {
    set char::rundir  [file join $::scratch runs]
    set char::workers $workers
    set char::corner  typ_1p20V_25C
    set char::netlist $::netlist
    set char::failure ""
    set char::runs    0
    set char::queue   {}
    set char::running 0
    file mkdir $char::rundir
}

test main-unknown-corner "char.tcl with an unknown corner" -body {
    lassign [run_main nokit_corner out.lib pterf_1] status output
    list $status [regexp {unknown corner nokit_corner} $output]
} -result {2 1}

test main-missing-netlist "char.tcl with no extracted netlist" -body {
    lassign [run_main typ_1p20V_25C out.lib pterf_1] status output
    list $status [regexp {no netlist build/extracted/pterf_1\.spice} $output] \
        [file exists [file join $scratch main out.lib]]
} -result {1 1 0}

test run-silent-deck "a deck that prints no figure stops the run" -body {
    fresh_pool 1
    set text [char::header silent]
    append text "r1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\nquit\n.endc\n.end\n"
    list [catch {char::run_all [list [list char::run silent_deck $text figure]]} message] $message
} -result {1 {deck silent_deck: figure is missing}}

# run_all keeps the failure of an earlier call and reports it again.
test run-after-failure "run_all after a failed run_all" -body {
    fresh_pool 1
    catch {char::run_all [list {error first}]}
    char::run_all [list {set ::idle_task 1}]
} -result {}

# A copy of engine.tcl, patched when patch is given, runs two decks through
# a stand-in ngspice that prints the line text; returns what run_all gave.
proc stand_in_engine {name patch text {aborts fail}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder char]
    file copy [file join $::repo char engine.tcl] [file join $folder char]
    if {$patch ne ""} {
        exec patch -s -p1 -d $folder -i [file join $::case_folder $patch]
    }
    set stub [file join $folder ngspice]
    set channel [open $stub w]
    puts $channel "#!/bin/sh\nprintf '%b\\n' '$text'"
    close $channel
    file attributes $stub -permissions 0755
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [string map [list @FOLDER@ $folder @ABORTS@ $aborts] {
        source @FOLDER@/char/engine.tcl
        set char::ngspice @FOLDER@/ngspice
        set char::rundir  @FOLDER@/runs
        set char::workers 2
        set char::corner  typ_1p20V_25C
        set status [catch {char::run_all {
            {set ::first [char::run one "* one\n" figure @ABORTS@]}
            {set ::second [char::run two "* two\n" figure @ABORTS@]}
        }} message]
        puts "status $status: $message"
        if {!$status} {
            puts "first: $::first"
            puts "cpu: [expr {$char::cpu >= 0}]"
        }
    }]
    close $channel
    exec [info nameofexecutable] $script
}

test engine-stand-in "two decks through a stand-in ngspice" -body {
    stand_in_engine clean "" "vires figure 1.5"
} -result "status 0: \nfirst: figure 1.5\ncpu: 1"

test engine-read-deleted "a pipe that is never read to its end fails the run" -body {
    stand_in_engine read_deleted read_deleted.patch "vires figure 1.5"
} -match regexp -result {^status 1: deck (one|two): its pipe stayed readable for 1000 events without an end$}

test engine-active-deleted "tasks that never retire fail the wait" -body {
    stand_in_engine active_deleted active_deleted.patch "vires figure 1.5"
} -result "status 1: the tasks stopped without finishing"

test engine-stalled-task "a task that waits on nothing fails the wait" -body {
    fresh_pool 2
    list [catch {char::run_all [list {yield} {expr 1}]} message] $message
} -result {1 {the tasks stopped without finishing}}

# A caller that retries with other solver settings is told of an aborted
# run and the run_all goes on
test engine-aborted-report "an aborted run reported to its caller" -body {
    stand_in_engine aborted "" "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted" report
} -result "status 0: \nfirst: aborted {doAnalyses: TRAN:  Timestep too small}\ncpu: 1"

test engine-aborted-fail "an aborted run fails where the caller did not ask" -body {
    stand_in_engine aborted_fail "" "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted"
} -match regexp -result {^status 1: deck (one|two): ngspice: doAnalyses: TRAN:  Timestep too small$}

proc cpu_case {text} {
    set path [file join $::scratch cpu.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set char::cpu 1.0
    char::add_cpu $path
    format %.3f $char::cpu
}

foreach {name        text                                                   code  result} {
    good             "0m0.000000s 0m0.000000s\n0m0.360000s 0m0.010000s\n"    0     1.370
    minutes          "0m0.000000s 0m0.000000s\n2m1.500000s 0m0.500000s\n"    0     123.000
    one-line         "0m0.360000s 0m0.010000s\n"                             1     {unreadable CPU time *}
    garbled          "0m0.000000s 0m0.000000s\n0m0.36s x\n"                  1     {unreadable CPU time *}
    empty            ""                                                      1     {unreadable CPU time *}
} {
    test cpu-$name "CPU time of a run, $name" -body [list cpu_case $text] \
        -returnCodes $code -match glob -result $result
}

test cpu-missing "a run without its CPU time fails" -body {
    char::add_cpu [file join $scratch absent_cpu.txt]
} -returnCodes error -match glob -result {no CPU time: *}

# ------------------------------------------------------------------------------
# Sine edge
# ------------------------------------------------------------------------------

# 10 to 90% share of a half sine, asin(0.8) / pi
set exact_share [expr {asin(0.8) / acos(-1)}]

foreach transition {0.30 0.590 0.886 1.476 2.0} {
    test sine-quarter-$transition "50% point of a $transition ns edge" -body {
        expr {abs([char::sine_time $transition 0.5] - [char::period $transition] / 4.0) < 1e-6}
    } -result 1

    test sine-share-$transition "10 to 90% time of a $transition ns edge" -body {
        set span [expr {[char::sine_time $transition 0.9] - [char::sine_time $transition 0.1]}]
        list [expr {abs($span - $exact_share * [char::period $transition]) < 1e-6}] \
            [format %.4f [expr {$span / [char::period $transition]}]]
    } -result {1 0.2952}
}

# The share is rounded to 0.2952, so the edge's 10 to 90% time falls short
# of its Liberty transition by 1.1e-4 of it.
test sine-transition "10 to 90% time equals the transition" -body {
    set wrong {}
    foreach transition {0.30 0.590 0.886 1.476 2.0} {
        set span [expr {[char::sine_time $transition 0.9] - [char::sine_time $transition 0.1]}]
        if {abs($span - $transition) >= 1e-6} {
            lappend wrong $transition [format %.6f $span]
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------------
# Second simulation of one delay
# ------------------------------------------------------------------------------

proc typical_library {} {
    if {![info exists ::typical_library]} {
        set ::typical_library [libread::read_file $::typical_lib]
    }
    return $::typical_library
}

# Timing types of each pin of a cell in the committed typical Liberty
proc timing_types {cell} {
    set found {}
    set group [libread::one [typical_library] cell $cell]
    foreach pin [libread::children $group pin] {
        foreach timing [libread::children $pin timing] {
            lappend found [lindex $pin 1 0] [dict get [lindex $timing 2] timing_type]
        }
    }
    return $found
}

foreach {cell edge types} {
    pterf_1  rising   {D setup_rising D hold_rising Q rising_edge Q_N rising_edge}
    nterf_1  falling  {D setup_falling D hold_falling Q falling_edge Q_N falling_edge}
} {
    test liberty-edge-$cell "$cell is clocked and timed on the $edge PC edge" -body {
        list [libread::capture_edge [typical_library] $cell] [timing_types $cell]
    } -result [list $edge $types]
}

# The model of each cell waits on its own edge
test verilog-edge "specify blocks of both cells" -body {
    set text [verilog::specify [typical_library] pterf_1][verilog::specify [typical_library] nterf_1]
    list [regexp -all {posedge PC} $text] [regexp -all {negedge PC} $text]
} -result {3 3}

# First rising crossing of level in column after time; rows of time, value
proc rising_cross {rows column level after} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time > $after && [lindex $previous 1] < $level && $value >= $level} {
            lassign $previous t0 v0
            return [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
        }
        set previous [list $time $value]
    }
    return -code error "no rising crossing of $level in column $column"
}

# Capture of 1 after a stored 0, at the typical corner. The deck is written
# apart from char::capture: PC is a true sine edge from a B source instead of
# PWL points, integration is trapezoidal with a fixed 1 ps step, and the
# crossings are read from the wrdata table rather than by meas.
proc own_capture {transition load} {
    set folder [file join $::scratch capture]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]

    set half [expr {$transition / $::exact_share / 2.0}]
    set edge 2.7

    # D rises 2.2 ns before the edge with a 50 ps 10 to 90% ramp
    set ramp_from [expr {0.5 - 0.025 / 0.8}]
    set ramp_to   [expr {0.5 + 0.025 / 0.8}]
    set stop [expr {$edge + $half + 1.5 + 150.0 * $load}]
    set deck [join [list \
        "* own capture of pterf_1" \
        ".lib $models mos_tt" \
        ".include $::netlist" \
        ".temp 25" \
        "xdut d pc q q_n vdd vss pterf_1" \
        "vvdd vdd 0 1.2" \
        "vvss vss 0 0" \
        "cq q 0 [format %gp $load]" \
        "cqn q_n 0 [format %gp $load]" \
        ".param rise_start=${edge}n rise_half=[format %.6gn $half]" \
        "bpc pc 0 v = time < rise_start ? 0 : (time < rise_start + rise_half ? 0.6 * (1 - cos(pi * (time - rise_start) / rise_half)) : 1.2)" \
        "vd d 0 pwl(0 0 [format %.6gn $ramp_from] 0 [format %.6gn $ramp_to] 1.2)" \
        ".ic v(q)=0 v(q_n)=1.2" \
        ".control" \
        "set num_threads=1" \
        "tran 1p [format %.6gn $stop] 0 1p" \
        "wrdata wave.txt v(pc) v(q)" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel

    file delete [file join $folder wave.txt]
    exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.txt 2>&1} sh $folder

    # wave table: time, v(pc), time, v(q)
    set channel [open [file join $folder wave.txt] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
            close $channel
            return -code error "unread wave line '$line'"
        }
        lappend rows [list [lindex $line 0] [lindex $line 1] [lindex $line 3]]
    }
    close $channel
    if {[llength $rows] < 1000} {
        return -code error "wave table of [llength $rows] rows"
    }

    set pc [rising_cross $rows 1 0.6 [expr {$edge * 1e-9}]]
    set q  [rising_cross $rows 2 0.6 [expr {$edge * 1e-9}]]
    return [expr {($q - $pc) * 1e9}]
}

test second-capture "cell_rise of Q at PC 0.886 ns and 5 fF in an own deck" -body {
    set timing [libread::timing [typical_library] pterf_1 Q PC rising_edge]
    set stated [libread::lookup $timing cell_rise 0.886 0.005]
    set reading [own_capture 0.886 0.005]
    puts [format "    Tq of Q rising, PC 0.886 ns, 5 fF: Liberty %.4f ns, own deck %.4f ns" $stated $reading]
    expr {abs($reading - $stated) <= 0.03 * $stated ? "agree" : "Liberty $stated, own deck $reading"}
} -result agree

# ------------------------------------------------------------------------------
# Largest load
# ------------------------------------------------------------------------------

foreach {name outcomes result} {
    ascending     {0.001 1 0.005 1 0.015 1 0.030 0 0.060 0}   0.015
    descending    {0.060 0 0.030 0 0.015 1 0.005 1 0.001 1}   0.015
    all-pass      {0.060 1 0.001 1}                           0.060
    gap           {0.001 1 0.005 0 0.015 1}                   0.001
    none          {0.001 0 0.005 0}                           error
} {
    test largest-load-$name "largest completing load, $name" -body {
        if {[catch {char::largest_load $outcomes} value]} {
            return error
        }
        set value
    } -result $result
}

# ------------------------------------------------------------------------------
# Second simulation of the largest load
# ------------------------------------------------------------------------------

# Captures of 1 and then 0 under a 333 MHz sine from ngspice's own sine
# source, with both outputs at load, trapezoidal integration at a fixed 1 ps
# step, and Q and Q_N read from the wrdata table where the next rising edge
# starts. Returns those four voltages.
proc own_load_run {load} {
    set folder [file join $::scratch load_[format %g $load]]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set period [expr {0.886 / $::exact_share}]
    set start 2.7
    set first [expr {$start + $period}]
    set second [expr {$start + 2 * $period}]
    set deck [join [list \
        "* own load run of pterf_1" \
        ".lib $models mos_tt" \
        ".include $::netlist" \
        ".temp 25" \
        "xdut d pc q q_n vdd vss pterf_1" \
        "vvdd vdd 0 1.2" \
        "vvss vss 0 0" \
        "cq q 0 [format %gp $load]" \
        "cqn q_n 0 [format %gp $load]" \
        "vpc pc 0 sin(0.6 0.6 [format %.9g [expr {1e9 / $period}]] [format %.6gn $start] 0 -90)" \
        "vd d 0 pwl(0 0 0.47n 0 0.53n 1.2 [format %.6gn [expr {$first + 0.07}]] 1.2 [format %.6gn [expr {$first + 0.13}]] 0 [format %.6gn [expr {$second + 0.07}]] 0 [format %.6gn [expr {$second + 0.13}]] 1.2)" \
        ".ic v(q)=0 v(q_n)=1.2" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "tran 1p [format %.6gn [expr {$second + 0.2}]] 0 1p" \
        "wrdata wave.txt v(q) v(q_n)" \
        "quit" \
        ".endc" \
        ".end"] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    file delete [file join $folder wave.txt]
    exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.txt 2>&1} sh $folder

    set channel [open [file join $folder wave.txt] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            close $channel
            return -code error "unread wave line '$line'"
        }
        lappend rows $line
    }
    close $channel
    set values {}
    foreach at [list $first $second] {
        set before ""
        foreach row $rows {
            if {[lindex $row 0] >= $at * 1e-9} {
                set before $row
                break
            }
        }
        if {$before eq ""} {
            return -code error "wave table ends before $at ns"
        }
        lappend values [lindex $before 1] [lindex $before 2]
    }
    return $values
}

proc completes_reading {values} {
    lassign $values q1 qn1 q2 qn2
    expr {$q1 >= 1.08 && $qn1 <= 0.12 && $q2 <= 0.12 && $qn2 >= 1.08}
}

test second-load "max_capacitance of Q: stated load completes, next index load not" -body {
    set cell [libread::one [typical_library] cell pterf_1]
    set stated [libread::attribute [libread::one $cell pin Q] max_capacitance]
    set loads [lsort -real $char::loads]
    set next [lindex $loads [expr {[lsearch -real $loads $stated] + 1}]]
    set at_stated [own_load_run $stated]
    set at_next [own_load_run $next]
    puts [format "    largest load %s pF: Q, Q_N after captures %s; at %s pF %s" $stated $at_stated $next $at_next]
    list [completes_reading $at_stated] [completes_reading $at_next]
} -result {1 0}

# ------------------------------------------------------------------------------
# Second simulation of one setup time
# ------------------------------------------------------------------------------

# Trials of a rising D at 0.2 ns data slew and 0.886 ns PC, D 10 ps before
# and 10 ps after the stated setup time, and an early reference change.
proc setup_trials {} {
    if {[info exists ::setup_figures]} {
        return $::setup_figures
    }
    fresh_pool 2
    char::cell pterf_1
    set timing [libread::timing [typical_library] pterf_1 D PC setup_rising]
    set stated [libread::lookup $timing rise_constraint 0.2 0.886]
    set period [char::period 0.886]

    set ::trials [dict create]
    set tasks {}
    foreach {key offset} [list \
            early  [expr {-0.25 * $period}] \
            before [expr {-($stated + 0.010)}] \
            after  [expr {-($stated - 0.010)}]] {
        lappend tasks [list apply {{key offset} {
            dict set ::trials $key [char::trial setup_$key setup 0.2 0.886 1 $offset]
        }} $key $offset]
    }
    char::run_all $tasks

    set early [dict get $::trials early]
    if {![char::stored $early 1] || [dict get $early tq] eq ""} {
        return -code error "early reference change stored nothing"
    }
    set limit [expr {1.1 * [dict get $early tq]}]
    set ::setup_figures [dict create]
    set shown {}
    foreach key {before after} {
        set result [dict get $::trials $key]
        set tq [dict get $result tq]
        dict set ::setup_figures $key [expr {[char::stored $result 1] && $tq ne "" && $tq <= $limit}]
        lappend shown [expr {$tq eq "" ? "none" : [format "%.4f ns" $tq]}]
    }
    puts [format "    setup, D rising, 0.2 ns slew, PC 0.886 ns: Liberty %.5f ns; Tq limit %.4f ns, Tq %s at setup + 10 ps, %s at setup - 10 ps" \
        $stated $limit {*}$shown]
    return $::setup_figures
}

test second-setup-before "D 10 ps before the stated setup time is stored" -body {
    dict get [setup_trials] before
} -result 1

test second-setup-after "D 10 ps after the stated setup time is not" -body {
    dict get [setup_trials] after
} -result 0

# ------------------------------------------------------------------------------
# Worse of two histories
# ------------------------------------------------------------------------------

# Stand-in checks: a trial passes past a threshold of its history, and each
# call is counted. Setup offsets pass below the threshold, hold above.
proc stand_in_check {mode history offset} {
    incr ::history_calls
    set threshold [dict get $::history_thresholds $history]
    expr {$mode eq "setup" ? $offset <= $threshold : $offset >= $threshold}
}

proc history_search {mode thresholds seed} {
    set ::history_calls 0
    set ::history_thresholds $thresholds
    rename char::${mode}_check saved_check
    proc char::${mode}_check {data_slew transition new_value history {pin D}} \
        "list stand_in_check $mode \$history"
    try {
        set step [expr {$mode eq "setup" ? -1 : 1}]
        set result [char::worse_history $mode 0.2 0.886 1 $seed $step]
    } finally {
        rename char::${mode}_check {}
        rename saved_check char::${mode}_check
    }
    return $result
}

# "ok" when the result passes in both histories and lies within 2 ps of the
# worse threshold
proc history_case {mode thresholds seed} {
    set result [history_search $mode $thresholds $seed]
    set worse [expr {$mode eq "setup" ? min([dict get $thresholds changed], [dict get $thresholds constant])
                                      : max([dict get $thresholds changed], [dict get $thresholds constant])}]
    set gap [expr {$mode eq "setup" ? $worse - $result : $result - $worse}]
    if {$gap >= -1e-12 && $gap <= 0.002} {
        return ok
    }
    return "result $result for the worse threshold $worse"
}

foreach {name                 mode   changed  constant  seed} {
    hold-changed-worse        hold   1.020    1.000     1.0
    hold-constant-worse       hold   1.000    1.020     1.0
    hold-constant-far-worse   hold   1.000    1.150     1.0
    hold-equal                hold   1.010    1.010     1.0
    setup-changed-worse       setup  -0.060   -0.040    -0.05
    setup-constant-worse      setup  -0.040   -0.060    -0.05
    setup-changed-far-worse   setup  -0.200   -0.040    -0.05
    setup-one-step-worse      setup  -0.0410  -0.0400   -0.05
} {
    test history-$name "worse history, $mode: changed $changed, constant $constant" \
        -body [list history_case $mode [dict create changed $changed constant $constant] $seed] -result ok
}

# The history searched first for each mode is the one that was mostly worse,
# so a second one that is no worse costs a single trial more than one that is
# better, and one that is worse costs a search of its own.
test history-second-trials "trials spent on the second history" -body {
    set better [history_search hold {changed 1.020 constant 1.000} 1.0]
    set better_calls $::history_calls
    history_search hold {changed 1.020 constant 1.020} 1.0
    set equal_calls $::history_calls
    history_search hold {changed 1.020 constant 1.100} 1.0
    set worse_calls $::history_calls
    list [format %.3f $better] [expr {$equal_calls == $better_calls}] [expr {$worse_calls > $better_calls + 1}]
} -result {1.020 1 1}

# ------------------------------------------------------------------------------
# Constraint tables
# ------------------------------------------------------------------------------

# Stand-in trial thresholds in offset space: the first history is a sum of a
# slew term and a PC term, the second the first plus the shift that shifts
# gives for the point "i j" (none where it has no entry).
proc table_threshold {mode i j history} {
    set base [dict get $::table_plan base]
    set row  [dict get $::table_plan row]
    set threshold [expr {$base + [lindex $row $i] + [dict get $::table_plan slope] * [char::period [lindex $char::constraint_pc $j]]}]
    if {$history eq [lindex [dict get $char::histories $mode] 1] && [dict exists $::table_plan shifts "$i $j"]} {
        set threshold [expr {$threshold + [dict get $::table_plan shifts "$i $j"]}]
    }
    return $threshold
}

proc table_trial {mode i j history offset} {
    incr ::table_calls
    set threshold [table_threshold $mode $i $j $history]
    expr {$mode eq "setup" ? $offset <= $threshold + 1e-12 : $offset >= $threshold - 1e-12}
}

# Runs constraint_table with stand-in checks, shaped like shape where one
# is given; returns the points whose figure is not within 2 ps of the worse
# threshold on its passing side
proc table_case {mode plan {shape {}}} {
    set ::table_plan $plan
    set ::table_shape $shape
    set ::table_calls 0
    set ::table_result ""
    rename char::${mode}_check saved_check
    proc char::${mode}_check {data_slew transition new_value history {pin D}} "
        list table_trial $mode \[lsearch -exact \$char::data_slews \$data_slew\] \[lsearch -exact \$char::constraint_pc \$transition\] \$history
    "
    try {
        fresh_pool 4
        char::run_all [list [list apply {{mode} {
            set ::table_result [char::constraint_table $mode 1 D $::table_shape]
        }} $mode]]
    } finally {
        rename char::${mode}_check {}
        rename saved_check char::${mode}_check
    }
    set table [dict get $::table_result table]
    set wrong {}
    foreach slew $char::data_slews i {0 1 2} {
        foreach transition $char::constraint_pc j {0 1 2 3} {
            set first  [table_threshold $mode $i $j [lindex [dict get $char::histories $mode] 0]]
            set second [table_threshold $mode $i $j [lindex [dict get $char::histories $mode] 1]]
            set offset [dict get $table $slew $transition]
            if {$mode eq "setup"} {
                set gap [expr {min($first, $second) + $offset}]
            } else {
                set gap [expr {$offset - max($first, $second)}]
            }
            if {$gap < -1e-9 || $gap > 0.002 + 1e-9} {
                lappend wrong "$i $j"
            }
        }
    }
    return $wrong
}

# Tables shaped as the typical ones: hold grows with the PC period and falls
# with the data slew, setup offsets fall slowly with the period
set hold_plan  {base -0.30 slope 0.45 row {0.0 -0.05 -0.15}}
set setup_plan {base 0.02 slope 0.025 row {0.0 -0.05 -0.14}}

# The second history is worse, better, equal, or worse at one point only,
# a corner or an inner one, in both modes; every point must take the worse
foreach {name                 mode   shifts} {
    hold-second-worse         hold   {0 0 0.010 0 3 0.010 2 0 0.010 2 3 0.010 1 1 0.010 1 2 0.010}
    hold-first-worse          hold   {0 0 -0.010 0 3 -0.010 2 0 -0.010 2 3 -0.010 1 1 -0.010}
    hold-equal                hold   {}
    hold-one-corner           hold   {2 3 0.010}
    hold-inner-only           hold   {1 1 0.010}
    hold-inner-far            hold   {1 2 0.080}
    hold-one-step             hold   {0 0 0.0015}
    setup-second-worse        setup  {0 0 -0.010 0 3 -0.010 2 0 -0.010 2 3 -0.010 1 2 -0.010}
    setup-first-worse         setup  {0 0 0.010 0 3 0.010 2 0 0.010 2 3 0.010 1 1 0.010}
    setup-one-corner          setup  {0 0 -0.010}
    setup-inner-only          setup  {1 2 -0.010}
} {
    set plan [set ${mode}_plan]
    set plan_shifts {}
    foreach {i j shift} $shifts {
        lappend plan_shifts "$i $j" $shift
    }
    dict set plan shifts $plan_shifts
    test table-$name "$mode table, second history shifted by {$shifts}" \
        -body [list table_case $mode $plan] -result {}
}

# Seeds far from the thresholds still close: fast-corner shapes, where
# setup rises with the period
test table-far-seeds "setup table whose offsets fall with the period" -body {
    table_case setup {base 0.10 slope -0.015 row {0.0 -0.04 -0.10} shifts {}}
} -result {}

# The second history costs one trial a point where it is no worse
test table-second-trials "trials of a table whose histories agree" -body {
    set plan $hold_plan
    dict set plan shifts {}
    table_case hold $plan
    set equal $::table_calls
    dict set plan shifts {{0 0} -0.010 {1 1} -0.010}
    table_case hold $plan
    expr {$::table_calls == $equal}
} -result 1

# First-history offsets of a stand-in plan, as a shape for another table
proc plan_shape {mode plan} {
    set ::table_plan $plan
    set shape [dict create]
    foreach i {0 1 2} {
        foreach j {0 1 2 3} {
            dict set shape "$i $j" [table_threshold $mode $i $j [lindex [dict get $char::histories $mode] 0]]
        }
    }
    return $shape
}

# A table shaped like another whose anchor lies 60 ps away and whose slew
# term differs by up to 20 ps still closes at every point, in both modes
foreach {name          mode   shape_plan                                         plan} {
    hold-shaped        hold   {base -0.24 slope 0.45 row {0.0 -0.06 -0.17}}      {base -0.30 slope 0.45 row {0.0 -0.05 -0.15}}
    hold-shaped-pc     hold   {base -0.30 slope 0.44 row {0.0 -0.05 -0.15}}      {base -0.30 slope 0.45 row {0.0 -0.05 -0.15}}
    setup-shaped       setup  {base 0.08 slope 0.025 row {0.0 -0.03 -0.12}}      {base 0.02 slope 0.025 row {0.0 -0.05 -0.14}}
} {
    test table-$name "$mode table shaped like another" -body {
        set shape [plan_shape $mode $shape_plan]
        dict set plan shifts {}
        table_case $mode $plan $shape
    } -result {}
}

test extrapolate-line "line through two points" -body {
    format %.6f [char::extrapolate {1.0 2.0} {0.5 0.7} 3.0]
} -result 0.900000

test extrapolate-parabola "parabola through three points" -body {
    format %.6f [char::extrapolate {0.0 1.0 2.0} {0.0 1.0 4.0} 3.0]
} -result 9.000000

# ------------------------------------------------------------------------------
# Tasks side by side
# ------------------------------------------------------------------------------

test together-order "results come back in the order of the scripts" -body {
    fresh_pool 2
    set ::together_result ""
    char::run_all [list {set ::together_result [char::together {{expr {1 + 1}} {string repeat a 3} {list}}]}]
    set ::together_result
} -result {2 aaa {}}

test together-empty "no script, no wait" -body {
    fresh_pool 2
    set ::together_result x
    char::run_all [list {set ::together_result [char::together {}]}]
    set ::together_result
} -result {}

test together-nested "groups inside groups" -body {
    fresh_pool 2
    set ::together_result ""
    char::run_all [list {set ::together_result [char::together {
        {char::together {{expr 1} {expr 2}}}
        {char::together {{expr 3}}}
    }]}]
    set ::together_result
} -result {{1 2} 3}

# Levels that D takes in a trial deck, as 0 and 1, and the number of PC
# cycles, counted as crossings of half VDD in the sense of the cell's capture edge
proc trial_waves {mode history {cell pterf_1}} {
    set char::corner typ_1p20V_25C
    set char::netlist [file join $::repo cells $cell $cell.spice]
    char::cell $cell
    rename char::run saved_run
    proc char::run {name text expected args} {
        set ::trial_deck $text
        return {qend 1.2 qspan 1.2}
    }
    try {
        char::trial wave_check $mode 0.2 0.886 1 0.5 $history
    } finally {
        rename char::run {}
        rename saved_run char::run
    }
    foreach source {vd vpc} {
        regexp -line "^$source \\S+ 0 pwl\\((.*)\\)$" $::trial_deck -> points
        set values($source) [lmap {time volts} $points {set volts}]
    }
    set levels {}
    foreach volts $values(vd) {
        set bit [expr {$volts > 0.6}]
        if {[lindex $levels end] ne $bit} {
            lappend levels $bit
        }
    }
    set cycles 0
    set rising [expr {$char::edge eq "rising"}]
    foreach previous [lrange $values(vpc) 0 end-1] next [lrange $values(vpc) 1 end] {
        if {$rising ? $previous < 0.6 && $next >= 0.6 : $previous > 0.6 && $next <= 0.6} {
            incr cycles
        }
    }
    list $levels $cycles
}

foreach {mode history levels cycles} {
    setup  changed   {1 0 1}  3
    setup  constant  {0 1}    2
    hold   changed   {0 1 0}  2
    hold   constant  {1 0}    2
} {
    test trial-waves-$mode-$history "D and PC of a $mode trial, D $history before" \
        -body [list trial_waves $mode $history] -result [list $levels $cycles]

    # the same trial of nterf_1 has as many falling PC edges
    test trial-waves-nterf-$mode-$history "D and falling PC of an nterf_1 $mode trial, D $history before" \
        -body [list trial_waves $mode $history nterf_1] -result [list $levels $cycles]
}

test history-unknown-mode "a trial of an unknown kind is refused" -body {
    set char::corner typ_1p20V_25C
    char::trial unknown_mode recovery 0.2 0.886 1 0.0 changed
} -returnCodes error -result {unknown trial recovery changed}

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
