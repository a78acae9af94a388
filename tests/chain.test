# ------------------------------------------------------------------------------
# chain.test               Tests of the flip-flop chain bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo     [file dirname [file dirname [file normalize [info script]]]]
set bench    [file join $repo bench chain_flop.tcl]
set scratch  [file join /tmp chain_test_[pid]]
set fake_bin [file join $scratch bin]

source [file join $repo bench chain.tcl]
source [file join $repo char libread.tcl]

file delete -force $scratch
file mkdir $scratch $fake_bin

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

test chain-pattern-transitions "pattern holds every transition" -body {
    chain::transitions [chain::pattern 14]
} -result {0>0 0>1 1>0 1>1}

# The last stage of eight, over 14 cycles, is judged on the first 7 bits.
test chain-pattern-last-stage "judged bits of stage 8 hold every transition" -body {
    set bits [chain::pattern 14]
    set judged {}
    for {set cycle 1} {$cycle <= 14} {incr cycle} {
        set bit [chain::expected $bits 8 $cycle]
        if {$bit ne ""} {
            lappend judged $bit
        }
    }
    list [llength $judged] [chain::transitions $judged]
} -result {7 {0>0 0>1 1>0 1>1}}

# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------

test chain-flop-unknown "a cell that is no TERF flip-flop" -body {
    chain::flop sg13g2_dfrbp_1
} -returnCodes error -result {unknown cell 'sg13g2_dfrbp_1', not one of pterf_1, nterf_1, pterfr_1, pterf_2}

test chain-pc-source "PC starts at the trough for pterf_1, at the peak for nterf_1" -body {
    list [chain::pc_source pterf_1 1.2 3.0] [chain::pc_source nterf_1 1.2 3.0]
} -result {{vpc pc 0 sin(0.6 0.6 333333333.333 0 0 -90)} {vpc pc 0 sin(0.6 0.6 333333333.333 0 0 90)}}

# PC from its peak at time zero, sampled every 10 ps over two periods of 3 ns
proc peak_first_pc {} {
    set pi [expr {acos(-1)}]
    set times {}
    set volts {}
    for {set i 0} {$i <= 600} {incr i} {
        set time [expr {$i * 0.01}]
        lappend times $time
        lappend volts [expr {0.6 + 0.6 * cos(2 * $pi * $time / 3.0)}]
    }
    return [list $times $volts]
}

foreach {cell edges} {
    nterf_1  {0.750 3.750}
    pterf_1  {2.250 5.250}
} {
    test chain-capture-edges-$cell "capture edges of $cell on a PC that starts at its peak" -body {
        lassign [peak_first_pc] times volts
        lmap at [chain::capture_edges $times $volts 1.2 $cell] {format %.3f $at}
    } -result $edges
}

test chain-capture-edges-unknown "capture edges of an unknown cell" -body {
    lassign [peak_first_pc] times volts
    chain::capture_edges $times $volts 1.2 sg13g2_dfrbp_1
} -returnCodes error -result {unknown cell 'sg13g2_dfrbp_1', not one of pterf_1, nterf_1, pterfr_1, pterf_2}

# ------------------------------------------------------------------------------
# Expected bits
# ------------------------------------------------------------------------------

test chain-expected-first-stage "slice 1 holds the bit of its cycle" -body {
    chain::expected {0 1 0 0} 1 2
} -result 1

test chain-expected-unjudged "slice 2 holds no known bit in cycle 1" -body {
    chain::expected {0 1 0 0} 2 1
} -result {}

# Both stages of a slice lag the pattern by the slice's number.
foreach {name samples errors} {
    correct-shift   {{0 1 0 0} {0 1 0 0} {x 0 1 0}}  0
    two-slices      {{0 1 0 0} {0 1 0 0} {x 1 1 0}}  1
    missed-bit      {{0 1 0 0} {0 1 0 0} {x 0 0 0}}  1
    second-stage    {{0 1 0 0} {x 0 1 0} {x 0 1 0}}  3
} {
    test chain-errors-$name "stages of slices 1, 1 and 2: $name" -body {
        chain::shift_errors {0 1 0 0} {1 1 2} $samples
    } -result $errors
}

test chain-errors-unknown-level "an unknown level where a bit is judged" -body {
    chain::shift_errors {0 1 0 0} {1 2} {{0 1 x 0} {x 0 1 0}}
} -result 1

test chain-errors-lags "a lag missing for a sampled stage" -body {
    chain::shift_errors {0 1 0 0} {1} {{0 1 0 0} {x 0 1 0}}
} -returnCodes error -result {2 stages sampled for 1 lags}

foreach {volts level} {0.1 0 1.1 1 0.6 x} {
    test chain-level-$volts "level of $volts V at 1.2 V" -body {
        chain::level $volts 1.2
    } -result $level
}

# ------------------------------------------------------------------------------
# Margin reduction
# ------------------------------------------------------------------------------

test chain-least-ascending "least of two unequal margins" -body {
    chain::least {0.1 0.2}
} -result 0.1

test chain-least-descending "least of two unequal margins, swapped" -body {
    chain::least {0.2 0.1}
} -result 0.1

test chain-least-empty "no margin is an error" -body {
    chain::least {}
} -returnCodes error -result {no values to reduce}

test chain-hold-limit-fall "larger hold limit in fall" -body {
    chain::hold_limit 1.01 1.07
} -result 1.07

test chain-hold-limit-rise "larger hold limit in rise" -body {
    chain::hold_limit 1.07 1.01
} -result 1.07

test chain-nearest "nearest index slew" -body {
    list [chain::nearest {0.02 0.2 1.0} 0.05] [chain::nearest {0.02 0.2 1.0} 0.15] \
         [chain::nearest {0.02 0.2 1.0} 0.7]
} -result {0.02 0.2 1.0}

# Offsets 1.15 and 1.20 ns at slews that pick limits of 1.07 and 1.01 ns; an
# edge before the first launch is left out.
test chain-margins "margins against the launching edge" -body {
    set edges {0.5 0.03 rise 1.9 0.03 rise 4.95 0.15 fall}
    set found {}
    foreach margin [chain::margins $edges {0.75 3.75} {0.02 1.07 0.2 1.01 1.0 0.84}] {
        lappend found [format %.3f $margin]
    }
    set found
} -result {0.080 0.190}

# ------------------------------------------------------------------------------
# Frequencies and hold limits
# ------------------------------------------------------------------------------

test chain-frequencies "PC frequency of each run in MHz" -body {
    set found {}
    dict for {frequency spec} $chain::frequencies {
        lappend found $frequency [format %.3f [expr {1000.0 / [dict get $spec period]}]]
    }
    set found
} -result {333mhz 333.333 300mhz 300.000}

# 10 to 90% time of the rising half sine: asin(0.8) / pi = 0.2952 of the period
test chain-pc-transitions "PC transition of each run against the sine" -body {
    set share [expr {asin(0.8) / acos(-1)}]
    set found {}
    dict for {frequency spec} $chain::frequencies {
        lappend found [expr {abs([dict get $spec pc_transition] - $share * [dict get $spec period]) < 0.001}]
    }
    set found
} -result {1 1}

# The limit and stand-in tests read case copies of the Liberty, whose tables
# the hand figures below were worked from; the real chains read the library.
set case_liberty    [file join $repo tests cases chain]
set case_library    [libread::read_corner [file join $case_liberty vires_typ_1p20V_25C.lib] typ_1p20V_25C]
set typical_library [libread::read_corner [file join $repo lib vires_typ_1p20V_25C.lib] typ_1p20V_25C]

proc rounded_limits {limits} {
    set found {}
    dict for {slew limit} $limits {
        lappend found $slew [format %.5f $limit]
    }
    return $found
}

test chain-hold-limits-grid "hold limits at 333 MHz are the table's own" -body {
    rounded_limits [chain::hold_limits $case_library pterf_1 0.886]
} -result {0.02000 1.07318 0.20000 1.01443 1.00000 0.87911}

# Share of the way from 0.886 to 1.476 ns: 0.098 / 0.590 = 0.16610. At slew
# 0.02 the fall limit is larger, 1.07318 + 0.16610 (1.98397 - 1.07318) =
# 1.22446; at slew 1.0 the rise limit, 0.87911 + 0.16610 (1.77710 - 0.87911)
# = 1.02827.
test chain-hold-limits-300mhz "hold limits at the 300 MHz transition" -body {
    rounded_limits [chain::hold_limits $case_library pterf_1 0.984]
} -result {0.02000 1.22446 0.20000 1.16571 1.00000 1.02827}

test chain-hold-limits-outside "a PC transition below the table" -body {
    chain::hold_limits $case_library pterf_1 0.5
} -returnCodes error -result {rise_constraint index_2 point 0.5 outside 0.59000 to 1.47600}

test chain-hold-limits-no-cell "a cell the Liberty lacks" -body {
    chain::hold_limits $case_library nterf_1 0.984
} -returnCodes error -result {expected one cell (nterf_1), found 0}

# The case with both cells holds pterf_1's hold_rising tables as above and
# nterf_1's hold_falling tables, whose numbers differ from them, so a swap of
# cell or edge gives other limits or no table.
set both_liberty [file join $case_liberty both_cells]
set both_library [libread::read_corner [file join $both_liberty vires_typ_1p20V_25C.lib] typ_1p20V_25C]

test chain-hold-limits-both-pterf "pterf_1 beside nterf_1 keeps its rising-edge limits" -body {
    list [rounded_limits [chain::hold_limits $both_library pterf_1 0.886]] \
         [rounded_limits [chain::hold_limits $both_library pterf_1 0.984]]
} -result {{0.02000 1.07318 0.20000 1.01443 1.00000 0.87911} {0.02000 1.22446 0.20000 1.16571 1.00000 1.02827}}

# At 333 MHz the fall limit is the larger at slews 0.02 and 0.2 and the rise
# limit at slew 1.0. At the 300 MHz share of 0.16610: slew 0.02, fall 0.99615
# + 0.16610 (1.84743 - 0.99615) = 1.13755; slew 0.2, fall 0.94750 + 0.16610
# (1.80860 - 0.94750) = 1.09053; slew 1.0, rise 0.81420 + 0.16610 (1.66530 -
# 0.81420) = 0.95557.
test chain-hold-limits-nterf "nterf_1 limits from its hold_falling tables" -body {
    list [rounded_limits [chain::hold_limits $both_library nterf_1 0.886]] \
         [rounded_limits [chain::hold_limits $both_library nterf_1 0.984]]
} -result {{0.02000 0.99615 0.20000 0.94750 1.00000 0.81420} {0.02000 1.13755 0.20000 1.09053 1.00000 0.95557}}

test chain-hold-limits-no-falling "nterf_1 without hold_falling tables" -body {
    set cells {}
    foreach child [lindex $both_library 3] {
        if {[lindex $child 0] eq "cell" && [lindex $child 1 0] eq "nterf_1"} {
            set child [string map {hold_falling hold_rising} $child]
        }
        lappend cells $child
    }
    chain::hold_limits [lreplace $both_library 3 3 $cells] nterf_1 0.886
} -returnCodes error -result {nterf_1/D has no hold_falling timing on PC}

test chain-hold-limits-unknown "hold limits of an unknown cell" -body {
    chain::hold_limits $both_library sg13g2_dfrbp_1 0.886
} -returnCodes error -result {unknown cell 'sg13g2_dfrbp_1', not one of pterf_1, nterf_1, pterfr_1, pterf_2}

# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

# A margin just below zero must print below zero, where the row's minimum of
# zero is not met; the row itself is signoff's to judge.
foreach {name value text} {
    zero          0.0     0.0
    below-1ps    -1.0     -1.0
    below-0.04ps -0.04    -0.1
    above-1ps     1.0     1.0
} {
    test chain-margin-text-$name "hold margin of $value ps as printed" -body {
        chain::figure_text $value
    } -result $text
}

test chain-figure-text "figures round down to 0.1" -body {
    list [chain::figure_text 126.82] [chain::figure_text -0.04] [chain::figure_text 0]
} -result {126.8 -0.1 0.0}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test chain-edges "50% time and 10 to 90% slew of a ramp" -body {
    set edges [chain::edges {0 1 2 3} {0 0 1.2 1.2} 1.2]
    lassign $edges middle slew sense
    list [format %.3f $middle] [format %.3f $slew] $sense
} -result {1.500 0.800 rise}

test chain-edges-cut "an edge that the end of the waveform cuts off" -body {
    chain::edges {0 1 2 3 3.5} {0 0 1.2 1.2 0.6} 1.2
} -returnCodes error -result {edge at 3.5 does not pass 10% and 90%}

test chain-edges-until "edges up to a time" -body {
    set found {}
    foreach {middle slew sense} [chain::edges {0 1 2 3 3.5} {0 0 1.2 1.2 0.6} 1.2 3.0] {
        lappend found [format %.3f $middle] $sense
    }
    set found
} -result {1.500 rise}

# A latch that starts midway between its states crosses 50% with no 10%
# crossing before it.
test chain-edges-midway "an edge from midway fails" -body {
    chain::edges {0 1 2 3} {0.5 0.5 1.2 1.2} 1.2
} -returnCodes error -match glob -result {edge at 1.14* does not pass 10% and 90%}

test chain-edges-midway-from "an edge from midway before the first judged time" -body {
    list [chain::edges {0 1 2 3} {0.5 0.5 1.2 1.2} 1.2 "" 1.5] \
        [catch {chain::edges {0 1 2 3} {0.5 0.5 1.2 1.2} 1.2 "" 1.1}]
} -result {{} 1}

test chain-value-outside "value after the end of a waveform" -body {
    chain::value_at {0 1 2} {0 1 2} 2.5
} -returnCodes error -result {time 2.5 outside the waveform (0 to 2)}

test chain-ports "port order of a subcircuit" -body {
    chain::ports ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n" sg13g2_buf_1
} -result {X A VDD VSS}

test chain-instance "instance nets in port order" -body {
    chain::instance x1 pterf_1 {D PC Q Q_N VDD VSS} \
        {Q q1 D d1 PC pc Q_N qn1 VDD vdd VSS vss}
} -result {x1 d1 pc q1 qn1 vdd vss pterf_1}

# ------------------------------------------------------------------------------
# Bench with a stand-in simulator
# ------------------------------------------------------------------------------

# The stand-in ngspice writes the waveforms of an ideal chain at the deck's
# PC period and phase. Each stage takes its D 0.5 ns after the PC midpoint of
# its cell's edge (rising for pterf_1, falling for nterf_1), and its Q moves
# after that midpoint by 0.4 ns for pterf_1 and 0.2 ns for nterf_1, in 25 ps
# ramps (20 ps from 10 to 90%). CHAIN_FAKE picks a fault: race keeps stage 2
# open until 0.5 ns past its partner's next edge, so that it takes the next
# bit early; late moves stage 1's Q 0.1 ns after stage 2's edge; cut starts
# an edge on the last Q that the end of the run cuts off; short ends the
# waveform early; garbled, none, nofigure and fail spoil the output.
# CHAIN_FAKE_AT, if set, names the one frequency (333mhz or 300mhz) whose
# runs get the fault.
write_file [file join $fake_bin ngspice] {#!/usr/bin/env tclsh
set mode $env(CHAIN_FAKE)
set channel [open [lindex $argv end] r]
set deck [read $channel]
close $channel
regexp -line {^vpc pc 0 sin\(\S+ \S+ (\S+) 0 0 (\S+)\)$} $deck -> frequency phase
set period [expr {1e9 / $frequency}]
set cells {}
foreach {- index cell} [regexp -all -inline -line {^x(\d+) .* (\S+)$} $deck] {
    if {$index != [llength $cells] + 1} {
        puts "stage x$index out of order"
        exit 1
    }
    lappend cells $cell
}

# sine angle in degrees of each cell's capturing midpoint, and its Q delay
set angles {pterf_1 0 nterf_1 180}
set delays {pterf_1 0.4 nterf_1 0.2}
set here [expr {$period > 3.1 ? "300mhz" : "333mhz"}]
if {[info exists env(CHAIN_FAKE_AT)] && $env(CHAIN_FAKE_AT) ne $here} {
    set mode good
}
if {$mode eq "fail"} {
    exit 1
}
if {$mode eq "nofigure"} {
    puts "vires points "
    exit 0
}
regexp -line {^wrdata (\S+) (.*)$} $deck -> file vectors
regexp -line {^vvdd vdd 0 (\S+)$} $deck -> vdd
regexp -line {^vd d1 0 pwl\((.*)\)$} $deck -> source
regexp -line {^tran \S+ (\S+)n} $deck -> stop
if {$mode eq "short"} {
    set stop [expr {$stop / 2}]
}

proc at {points time} {
    set value [lindex $points 1]
    foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set value $v1
    }
    return $value
}

proc ramps {bits times delay vdd} {
    set points [list 0 0]
    set previous 0
    foreach bit $bits time $times {
        if {$bit != $previous} {
            set middle [expr {$time + $delay}]
            lappend points [expr {$middle - 0.0125}] [expr {$previous * $vdd}]
            lappend points [expr {$middle + 0.0125}] [expr {$bit * $vdd}]
        }
        set previous $bit
    }
    return $points
}

set d1 {}
foreach {time volts} [string map {n ""} $source] {
    lappend d1 $time $volts
}
set waves [dict create v(d1) $d1]
set input $d1
set k 0
foreach cell $cells {
    incr k
    if {![dict exists $angles $cell]} {
        puts "no capture edge for $cell"
        exit 1
    }
    set first [expr {fmod(fmod([dict get $angles $cell] - $phase, 360) + 360, 360) / 360 * $period}]
    set window 0.5
    set delay [dict get $delays $cell]
    if {$mode eq "race" && $k == 2} {
        set window [expr {$period / 2 + 0.5}]
        set delay [expr {$window + 0.1}]
    }
    if {$mode eq "late" && $k == 1} {
        set delay [expr {$period / 2 + 0.1}]
    }
    set launches {}
    set bits {}
    for {set time $first} {$time < $stop} {set time [expr {$time + $period}]} {
        lappend launches $time
        lappend bits [expr {[at $input [expr {$time + $window}]] > $vdd / 2}]
    }
    set input [ramps $bits $launches $delay $vdd]
    dict set waves v(q$k) $input
}

if {$mode eq "cut"} {
    set points [dict get $waves v(q$k)]
    set last [lindex $points end]
    lappend points [expr {$stop - 0.0175}] $last [expr {$stop + 0.0075}] [expr {$vdd - $last}]
    dict set waves v(q$k) $points
}

set pi [expr {acos(-1)}]
set lines [list " time [join $vectors]"]
set steps [expr {int(round($stop / 0.01))}]
for {set i 0} {$i <= $steps} {incr i} {
    set time [expr {$i * 0.01}]
    set row [format " %.8e" [expr {$time * 1e-9}]]
    foreach vector $vectors {
        if {$vector eq "v(pc)"} {
            set value [expr {$vdd / 2 * (1 + sin(2 * $pi * $time / $period + $phase * $pi / 180))}]
        } else {
            set value [at [dict get $waves $vector] $time]
        }
        if {$mode eq "garbled" && $i == 10} {
            append row " nan"
        } else {
            append row [format " %.8e" $value]
        }
    }
    lappend lines $row
}
if {$mode ne "none"} {
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}
puts "vires points [incr steps]"
}
file attributes [file join $fake_bin ngspice] -permissions 0755

write_file [file join $scratch header.sp] ".temp 25\n.param vdd=1.2\n"
write_file [file join $scratch cells.spice] \
    ".subckt pterf_1 D PC Q Q_N VDD VSS\n.ends\n.subckt nterf_1 D PC Q Q_N VDD VSS\n.ends\n"
write_file [file join $scratch pterf_1.spice] ".subckt pterf_1 D PC Q Q_N VDD VSS\n.ends\n"

# Case Liberty of both cells at every corner: the typical one as it is, and
# the slow and fast ones from pterf_1's case copies with the typical
# nterf_1 added, so that the corner's pterf_1 limits show in the figures.
proc cell_text {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set start [string first "  cell ($cell) \{" $text]
    if {$start < 0} {
        return -code error "no cell $cell in $path"
    }
    set depth 0
    for {set i [string first \{ $text $start]} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            \{ {incr depth}
            \} {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start $i]
                }
            }
        }
    }
    return -code error "cell $cell in $path is not closed"
}

set two_cell_liberty [file join $scratch liberty]
file mkdir $two_cell_liberty
file copy [file join $both_liberty vires_typ_1p20V_25C.lib] $two_cell_liberty
set nterf_text [cell_text [file join $both_liberty vires_typ_1p20V_25C.lib] nterf_1]
foreach corner {slow_1p08V_125C fast_1p32V_m40C} {
    set channel [open [file join $case_liberty vires_$corner.lib] r]
    set text [read $channel]
    close $channel
    set end [string last \} $text]
    write_file [file join $two_cell_liberty vires_$corner.lib] \
        "[string range $text 0 [expr {$end - 1}]]$nterf_text\n\}\n"
}

# Exit status and merged output of one run of the chain bench of pterf_1
# and nterf_1 slices, or of nterf_1 and pterf_1 slices
proc run_bench {mode args} {
    run_script $::bench pterf_1 run_$mode $mode {*}$args
}

proc run_nterf {mode args} {
    run_script $::bench nterf_1 nterf_$mode $mode {*}$args
}

# Exit status and merged output of one run of a bench script with the
# argument list words, in a new scratch folder of the given name unless
# SIGNOFF_DIR is set; settings override the environment of a typical run with
# the stand-in first on PATH.
proc run_script {script words name mode args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set settings [dict create \
        SIGNOFF_CORNER   typ_1p20V_25C \
        SIGNOFF_PROCESS  tt \
        SIGNOFF_VDD      1.2 \
        SIGNOFF_TEMP     25 \
        SIGNOFF_DIR      $folder \
        SIGNOFF_HEADER   [file join $::scratch header.sp] \
        SIGNOFF_NETLIST  [file join $::scratch cells.spice] \
        CHAIN_FAKE       $mode \
        CHAIN_LIBERTY    $::two_cell_liberty \
        PATH             $::fake_bin:$::env(PATH)]
    set settings [dict merge $settings $args]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$words 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
    }
    foreach name [dict keys $settings] {
        unset ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return [list $status $output]
}

# Value of a printed figure, or "missing"
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return missing
}

proc read_deck {path} {
    set channel [open $path r]
    set deck [read $channel]
    close $channel
    return $deck
}

set all_figures {shift_errors shift_errors_2 shift_errors_8 shift_errors_300mhz
                 shift_errors_2_300mhz shift_errors_8_300mhz hold_margin_ps_2
                 hold_margin_ps_8 hold_margin_ps_2_300mhz hold_margin_ps_8_300mhz
                 hold_margin_ps}

# Hand margins of the stand-in against the typical limits at slew 0.02, the
# larger of rise and fall. A pterf_1 stage after an nterf_1 stage sees its D
# half a period and 0.2 ns after its own edge, an nterf_1 stage after a
# pterf_1 stage half a period and 0.4 ns after. At 333 MHz: 1.7 - 1.07318 =
# 0.62682 ns and 1.9 - 0.99615 = 0.90385 ns; at 300 MHz 1.86667 - 1.22446 =
# 0.64221 ns and 2.06667 - 1.13755 = 0.92912 ns. The first stage of a
# pterf_1 chain sees D at the trough, 0.75 of a period after its edge, and
# its least margin lies in the second slice, so the two-slice and
# eight-slice chains agree.
test chain-bench-ideal "ideal pterf_1 and nterf_1 slices shift without error" -body {
    lassign [run_bench good] status output
    set found $status
    foreach name $all_figures {
        lappend found [figure $output $name]
    }
    set found
} -result {0 0 0 0 0 0 0 626.8 626.8 642.2 642.2 626.8}

test chain-bench-nterf-ideal "ideal nterf_1 and pterf_1 slices shift without error" -body {
    lassign [run_nterf good] status output
    set found $status
    foreach name $all_figures {
        lappend found [figure $output $name]
    }
    set found
} -result {0 0 0 0 0 0 0 626.8 626.8 642.2 642.2 626.8}

# Q moves 400 ps after a rising midpoint and 200 ps after a falling one.
# The PC midpoint is read between points 10 ps apart, and the figures round
# down, so 400 ps may print as 399.9.
foreach {name runner} {pterf run_bench nterf run_nterf} {
    test chain-bench-tq-$name "clock-to-Q of both cells of the $name chain" -body {
        lassign [$runner good] status output
        set found $status
        foreach {figure value} {tq_min_ps 200.0 tq_max_ps 400.0 tq_min_ps_300mhz 200.0
                                tq_max_ps_300mhz 400.0} {
            lappend found [expr {abs([figure $output $figure] - $value) < 0.15}]
        }
        set found
    } -result {0 1 1 1 1}
}

test chain-bench-deck "deck of the two-slice chain" -body {
    set deck [read_deck [file join $scratch run_good chain_2 deck.sp]]
    set lines [split $deck \n]
    list [string match ".include *header.sp" [lindex $lines 1]] \
        [regexp -line {^\* chain of 2 pterf_1\+nterf_1 slices} $deck] \
        [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^vpc pc 0 sin\(0.6 0.6 333333333.333 0 0 -90\)$} $deck] \
        [regexp -line {^x1 d1 pc q1 qn1 vdd vss pterf_1$} $deck] \
        [regexp -line {^x2 q1 pc q2 qn2 vdd vss nterf_1$} $deck] \
        [regexp -line {^x3 q2 pc q3 qn3 vdd vss pterf_1$} $deck] \
        [regexp -line {^x4 q3 pc q4 qn4 vdd vss nterf_1$} $deck] \
        [regexp -line {^x5 } $deck] [regexp {sg13g2} $deck] \
        [regexp -line {^\.ic v\(q1\)=0 v\(qn1\)=1.2 .* v\(q4\)=0 v\(qn4\)=1.2$} $deck] \
        [regexp -line {^wrdata chain.txt v\(pc\) v\(d1\) v\(q1\) v\(q2\) v\(q3\) v\(q4\)$} $deck]
} -result {1 1 1 1 1 1 1 1 0 0 1 1}

test chain-bench-nterf-deck "deck of the two-slice nterf_1 chain" -body {
    set deck [read_deck [file join $scratch nterf_good chain_2 deck.sp]]
    list [regexp -line {^\* chain of 2 nterf_1\+pterf_1 slices} $deck] \
        [regexp -line {^vpc pc 0 sin\(0.6 0.6 333333333.333 0 0 90\)$} $deck] \
        [regexp -line {^x1 d1 pc q1 qn1 vdd vss nterf_1$} $deck] \
        [regexp -line {^x2 q1 pc q2 qn2 vdd vss pterf_1$} $deck] \
        [regexp -line {^x4 q3 pc q4 qn4 vdd vss pterf_1$} $deck]
} -result {1 1 1 1 1}

# The second stage of the last slice is judged three quarters of a period
# after its fourteenth edge, 14.5 periods from the start, and the run goes
# on 0.5 ns: 14.5 x 10/3 + 0.5 = 48.8333 ns. Data moves at the PC troughs,
# every 10/3 ns; the pattern changes in cycles 1, 3, 5, 6, 8, 10, 12 and 13.
test chain-bench-deck-300mhz "deck of the two-slice chain at 300 MHz" -body {
    set deck [read_deck [file join $scratch run_good chain_2_300mhz deck.sp]]
    regexp -line {^vd d1 0 pwl\((.*)\)$} $deck -> source
    set middles {}
    set points [lrange [string map {n ""} $source] 2 end]
    foreach {start - end -} $points {
        lappend middles [format %.3f [expr {($start + $end) / 2}]]
    }
    list [regexp -line {^vpc pc 0 sin\(0.6 0.6 300000000 0 0 -90\)$} $deck] \
        [regexp -line {^tran 0.005n 48.8333n 0 0.01n$} $deck] $middles
} -result {1 1 {3.333 10.000 16.667 20.000 26.667 33.333 40.000 43.333}}

test chain-bench-nterf-deck-300mhz "nterf_1 deck at 300 MHz" -body {
    set deck [read_deck [file join $scratch nterf_good chain_8_300mhz deck.sp]]
    list [regexp -line {^vpc pc 0 sin\(0.6 0.6 300000000 0 0 90\)$} $deck] \
        [regexp -line {^x16 q15 pc q16 qn16 vdd vss pterf_1$} $deck] \
        [regexp -line {^tran 0.005n 48.8333n 0 0.01n$} $deck]
} -result {1 1 1}

# PC in volts at the 50% time of each edge of the first data input, from the
# deck's own sine source
proc pc_at_data_edges {deck} {
    regexp -line {^vpc pc 0 sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)$} $deck -> offset amplitude frequency phase
    regexp -line {^vd d1 0 pwl\((.*)\)$} $deck -> source
    set pi [expr {acos(-1)}]
    set found {}
    foreach {start - end -} [lrange [string map {n ""} $source] 2 end] {
        set time [expr {($start + $end) / 2 * 1e-9}]
        set volts [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time + $phase * $pi / 180)}]
        lappend found [format %.3f [expr {abs($volts)}]]
    }
    return $found
}

# The pattern changes in cycles 1, 3, 5, 6, 8, 10, 12 and 13, each time at a
# PC peak for an nterf_1 first stage and at a trough for a pterf_1 one.
foreach {cell folder volts} {
    nterf_1  nterf_good  1.200
    pterf_1  run_good    0.000
} {
    foreach run {chain_2 chain_8_300mhz} {
        test chain-bench-data-edges-$cell-$run "data edges of the $cell deck $run against PC" -body {
            set deck [read_deck [file join $scratch $folder $run deck.sp]]
            set levels [pc_at_data_edges $deck]
            list [llength $levels] [lsort -unique $levels]
        } -result [list 8 $volts]
    }
}

test chain-bench-cut "an edge after the last sample is not judged" -body {
    lassign [run_bench cut] status output
    list $status [figure $output shift_errors] [figure $output shift_errors_300mhz] \
        [figure $output hold_margin_ps]
} -result {0 0 0 626.8}

test chain-bench-stale "waveform of an earlier run is not read" -body {
    lassign [run_bench none SIGNOFF_DIR [file join $scratch run_good]] status output
    list $status [regexp {no waveform} $output]
} -result {1 1}

# A second stage that stays open past its partner's next edge passes a bit
# through two stages in one cycle, and its late Q falls 0.6 ns after the
# next stage's edge: errors at every frequency and a margin below zero.
foreach {name runner} {pterf run_bench nterf run_nterf} {
    test chain-bench-race-$name "a bit through two stages of the $name chain is counted" -body {
        lassign [$runner race] status output
        list $status [expr {[figure $output shift_errors] > 0}] \
            [expr {[figure $output shift_errors_300mhz] > 0}] \
            [expr {[figure $output hold_margin_ps] < 0}]
    } -result {0 1 1 1}
}

# Stage 1's Q 0.1 ns after stage 2's edge: stage 2 still takes the right bit,
# but its margin is 0.1 ns less its hold limit, -0.89615 ns at 333 MHz and
# -1.03755 ns at 300 MHz for nterf_1.
test chain-bench-late "data just after the second stage's edge" -body {
    lassign [run_bench late] status output
    list $status [figure $output shift_errors] [figure $output shift_errors_300mhz] \
        [figure $output hold_margin_ps_2] [figure $output hold_margin_ps_2_300mhz] \
        [figure $output hold_margin_ps]
} -result {0 0 0 -896.2 -1037.6 -1037.6}

# A fault at one frequency only: its errors stay in its own figures, and the
# least margin comes from its runs whichever frequency it is.
foreach {at clean raced} {
    333mhz  _300mhz  ""
    300mhz  ""       _300mhz
} {
    test chain-bench-race-$at "a race at $at only" -body {
        lassign [run_bench race CHAIN_FAKE_AT $at] status output
        list $status [figure $output shift_errors$clean] \
            [expr {[figure $output shift_errors$raced] > 0}] \
            [figure $output hold_margin_ps_2$clean]
    } -result [list 0 0 1 [expr {$at eq "333mhz" ? 642.2 : 626.8}]]

    test chain-bench-late-$at "late data at $at only" -body {
        lassign [run_bench late CHAIN_FAKE_AT $at] status output
        set least [tcl::mathfunc::min [figure $output hold_margin_ps_2$raced] \
                                      [figure $output hold_margin_ps_8$raced]]
        list $status [figure $output hold_margin_ps_2$clean] \
            [expr {[figure $output hold_margin_ps] == $least && $least < 0}]
    } -result [list 0 [expr {$at eq "333mhz" ? 642.2 : 626.8}] 1]
}

foreach {mode pattern} {
    short     {ends at .* before (43\.5|48\.33)}
    garbled   {'nan' is not a number}
    none      {no waveform}
    nofigure  {points printed no figure}
    fail      {ngspice failed}
} {
    test chain-bench-$mode "simulator output $mode stops the bench" -body {
        lassign [run_bench $mode] status output
        list $status [regexp -- $pattern $output] [figure $output shift_errors]
    } -result {1 1 missing}
}

# A fault in the 300 MHz runs alone must stop the bench as well.
foreach {mode pattern} {
    short     {chain_\d_300mhz.*ends at .* before 48\.33}
    garbled   {'nan' is not a number}
    none      {no waveform}
    nofigure  {chain_\d_300mhz: points printed no figure}
    fail      {chain_\d_300mhz: ngspice failed}
} {
    test chain-bench-$mode-300mhz "simulator output $mode at 300 MHz stops the bench" -body {
        lassign [run_bench $mode CHAIN_FAKE_AT 300mhz] status output
        list $status [regexp -- $pattern $output] [figure $output shift_errors] \
            [figure $output shift_errors_300mhz] [figure $output hold_margin_ps]
    } -result {1 1 missing missing missing}
}

test chain-bench-nterf-short "an nterf_1 waveform that ends early" -body {
    lassign [run_nterf short] status output
    list $status [regexp {ends at .* before} $output] [figure $output shift_errors]
} -result {1 1 missing}

test chain-bench-no-netlist "missing netlist stops the bench" -body {
    lassign [run_bench good SIGNOFF_NETLIST [file join $scratch absent.spice]] status output
    list $status [regexp {SIGNOFF_NETLIST names no readable file} $output]
} -result {1 1}

test chain-bench-netlist-one-cell "a netlist without nterf_1 stops the bench" -body {
    lassign [run_bench good SIGNOFF_NETLIST [file join $scratch pterf_1.spice]] status output
    list $status [regexp {no .subckt nterf_1} $output] [figure $output shift_errors]
} -result {1 1 missing}

test chain-bench-unknown-corner "corner without a Liberty stops the bench" -body {
    lassign [run_bench good SIGNOFF_CORNER nokit] status output
    list $status [regexp {no Liberty file .*vires_nokit.lib} $output]
} -result {1 1}

# The stand-in against the slow and fast pterf_1 limits at slew 0.02, where
# pterf_1 stages hold the least margin: slow 1.7 - 0.84349 = 0.85651 ns and
# 1.86667 - 0.98616 = 0.88051 ns, fast 1.7 - 1.23068 = 0.46932 ns and
# 1.86667 - 1.39032 = 0.47635 ns, at 333 and 300 MHz.
test chain-bench-slow-liberty "slow corner reads the slow Liberty" -body {
    lassign [run_bench good SIGNOFF_CORNER slow_1p08V_125C SIGNOFF_VDD 1.08] status output
    list $status [figure $output hold_margin_ps_2] [figure $output hold_margin_ps_2_300mhz] \
        [figure $output hold_margin_ps]
} -result {0 856.5 880.5 856.5}

test chain-bench-fast-liberty "fast corner reads the fast Liberty" -body {
    lassign [run_bench good SIGNOFF_CORNER fast_1p32V_m40C SIGNOFF_VDD 1.32] status output
    list $status [figure $output hold_margin_ps_2] [figure $output hold_margin_ps_2_300mhz] \
        [figure $output hold_margin_ps]
} -result {0 469.3 476.3 469.3}

# ------------------------------------------------------------------------------
# Cell argument and Liberty
# ------------------------------------------------------------------------------

foreach {name words pattern} {
    no-cell       {}                 {usage: chain_flop.tcl CELL}
    two-cells     {pterf_1 nterf_1}  {usage: chain_flop.tcl CELL}
    unknown-cell  {sg13g2_dfrbp_1}   {unknown cell 'sg13g2_dfrbp_1'}
    no-slice      {pterfr_1}         {no two-phase slice of pterfr_1, only of pterf_1, nterf_1}
} {
    test chain-bench-$name "cell argument $name stops the bench" -body {
        lassign [run_script $bench $words run_$name good] status output
        list $status [regexp -- $pattern $output] [figure $output shift_errors]
    } -result {1 1 missing}
}

foreach {name runner} {pterf run_bench nterf run_nterf} {
    test chain-bench-$name-no-nterf-liberty "the $name chain against a Liberty without nterf_1" -body {
        lassign [$runner good CHAIN_LIBERTY $case_liberty] status output
        list $status [regexp {expected one cell \(nterf_1\), found 0} $output] [figure $output shift_errors]
    } -result {1 1 missing}
}

# A copy of the bench with the planted bug of the case patch takes the rising
# PC midpoints for nterf_1, and must stop on the nterf_1 chain, whose PC
# starts at its peak.
test chain-bench-nterf-rising-capture "nterf_1 stages judged on rising edges" -body {
    set copy [file join $scratch planted]
    file mkdir [file join $copy bench] [file join $copy char]
    foreach path {bench/chain_flop.tcl bench/chain.tcl bench/energy.tcl char/engine.tcl char/flipflop.tcl char/libread.tcl} {
        file copy [file join $repo $path] [file join $copy $path]
    }
    exec patch -s -p1 -d $copy -i [file join $repo tests cases chain nterf_rising_capture.patch]
    lassign [run_script [file join $copy bench chain_flop.tcl] nterf_1 nterf_planted good] status output
    list $status [regexp {first rising PC midpoint at (2\.25|2\.5) ns} $output] [figure $output shift_errors]
} -result {1 1 missing}

# ------------------------------------------------------------------------------
# Hand check of the hold margin
# ------------------------------------------------------------------------------

# The real two-slice chain at the fast corner, where hold is tightest. Its
# least margin must lie within 30 ps of a hand sum from the fast Liberty:
# half a period, plus the launching cell's Tq at the next cell's D pin
# capacitance and the frequency's PC transition (the lesser of rise and
# fall), less the capturing cell's hold limit at the launching cell's output
# transition (the larger of rise and fall, as the bench takes it), the least
# of the pterf_1 to nterf_1 and the nterf_1 to pterf_1 stages. A factor of
# two, a swapped edge (half a period) or a swapped rise and fall (80 ps)
# falls outside.
proc pin_capacitance {library cell pin} {
    libread::attribute [libread::one [libread::one $library cell $cell] pin $pin] capacitance
}

proc hand_margin {library period pc_transition} {
    set margins {}
    foreach {from edge to hold} {pterf_1 rising_edge nterf_1 hold_falling
                                 nterf_1 falling_edge pterf_1 hold_rising} {
        set clock [libread::timing $library $from Q PC $edge]
        set load [pin_capacitance $library $to D]
        set limit [libread::timing $library $to D PC $hold]
        set tq {}
        set limits {}
        foreach {delay transition constraint} {cell_rise rise_transition rise_constraint
                                               cell_fall fall_transition fall_constraint} {
            lappend tq [libread::interpolate $clock $delay $pc_transition $load]
            set slew [libread::interpolate $clock $transition $pc_transition $load]
            lappend limits [libread::interpolate $limit $constraint $slew $pc_transition]
        }
        lappend margins [expr {$period / 2 + [tcl::mathfunc::min {*}$tq] - [tcl::mathfunc::max {*}$limits]}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

test chain-hand-margin "hold margins at the fast corner against hand sums" -body {
    set header [file join $scratch header_fast.sp]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    write_file $header ".lib $models mos_ff\n.temp -40\n.param vdd=1.32\n"
    set cells [file join $scratch extracted.spice]
    set text ""
    foreach cell {pterf_1 nterf_1} {
        append text [read_deck [file join $repo build extracted $cell.spice]]
    }
    write_file $cells $text
    lassign [run_bench real SIGNOFF_HEADER $header PATH $env(PATH) \
        SIGNOFF_CORNER fast_1p32V_m40C SIGNOFF_VDD 1.32 SIGNOFF_TEMP -40 \
        CHAIN_LIBERTY [file join $repo lib] SIGNOFF_NETLIST $cells] status output
    set library [libread::read_corner [file join $repo lib vires_fast_1p32V_m40C.lib] fast_1p32V_m40C]
    set found $status
    dict for {frequency spec} $chain::frequencies {
        set suffix [dict get $spec suffix]
        set margin [expr {[figure $output hold_margin_ps_2$suffix] / 1000.0}]
        set hand [hand_margin $library [dict get $spec period] [dict get $spec pc_transition]]
        puts [format "    %s: least margin %.3f ns, hand sum %.3f ns" $frequency $margin $hand]
        lappend found [expr {abs($margin - $hand) <= 0.030}]
    }
    set found
} -result {0 1 1}

file delete -force $scratch
cleanupTests
