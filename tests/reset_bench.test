# ------------------------------------------------------------------------------
# reset_bench.test         Tests of the pterfr_1 reset bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo     [file dirname [file dirname [file normalize [info script]]]]
set bench    [file join $repo bench reset_flop.tcl]
set scratch  [file join /tmp reset_test_[pid]]
set fake_bin [file join $scratch bin]

# engine.tcl, sourced by the bench, sets PDK and the background error handler
# for the whole interpreter, so both are put back for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]

source $bench

interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}

file delete -force $scratch
file mkdir $scratch $fake_bin

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Maximum of a spec row in signoff/vires.toml
proc row_max {row} {
    set text [chain::read_text [file join $::repo signoff vires.toml]]
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$row\"\\s*\$" $block]
                && [regexp -line {^max\s*=\s*(\S+)\s*$} $block -> limit]} {
            return $limit
        }
    }
    return -code error "no row $row with a maximum"
}

# "met" or "not met" for a printed figure against a row's maximum
proc judged {row figure} {
    return [expr {$figure <= [row_max $row] ? "met" : "not met"}]
}

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

test reset-points "RESET_B falls at the fourth trough and rises at the sixth" -body {
    set found {}
    foreach {time volts} [reset::reset_points {1 1 1 0 0 1 1} 3.0 1.2] {
        lappend found [format %.4f $time] $volts
    }
    set found
} -result {0.0000 1.2 8.9375 1.2 9.0625 0.0 14.9375 0.0 15.0625 1.2}

test reset-troughs "quiet windows before and inside the reset" -body {
    reset::troughs {1 1 1 0 0 1 1}
} -result {2 4}

test reset-troughs-single-edge "a reset of one edge has no settled window" -body {
    reset::troughs {1 1 1 0 1 1}
} -returnCodes error -result {no trough with the reset held on both sides}

test reset-troughs-no-reference "no window with RESET_B high before the reset" -body {
    reset::troughs {1 0 0 1}
} -returnCodes error -result {no trough with RESET_B high before the reset}

# ------------------------------------------------------------------------------
# Input NMOS
# ------------------------------------------------------------------------------

test reset-input-nmos "first inverter's NMOS from the schematic" -body {
    reset::input_nmos $reset::schematic
} -result {sg13_lv_nmos {w=0.15u l=0.13u ng=1 m=1}}

test reset-input-nmos-missing "a schematic without XMN1" -body {
    set path [write_file [file join $scratch no_nmos.spice] \
        ".subckt pterfr_1 D RESET_B PC Q Q_N VDD VSS\nXMP1 D_b D VDD VDD sg13_lv_pmos w=0.30u l=0.13u\n.ends\n"]
    reset::input_nmos $path
} -returnCodes error -match glob -result {*has no device XMN1}

test reset-input-nmos-moved "XMN1 on another net" -body {
    set path [write_file [file join $scratch moved_nmos.spice] \
        "XMN1 D_p D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1\n"]
    reset::input_nmos $path
} -returnCodes error -match glob -result {*is not the sg13_lv_nmos from D_b to VSS gated by D}

test reset-nmos-deck "NMOS alone with its gate at VDD and its drain at D_b" -body {
    set deck [reset::nmos_deck {SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD 1.2 SIGNOFF_HEADER /h.spice} \
        {sg13_lv_nmos {w=0.15u l=0.13u ng=1 m=1}} 0.9730071]
    list [regexp -line {^vgate gate 0 1.2$} $deck] [regexp -line {^vdrain drain 0 0.973007$} $deck] \
        [regexp -line {^xnmos drain gate 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^let current = -i\(vdrain\)$} $deck]
} -result {1 1 1 1 1}

# ------------------------------------------------------------------------------
# Stored bits
# ------------------------------------------------------------------------------

# The rails at 1.2 V end at 0.12 and 1.08 V.
foreach {name q q_n level} {
    zero         0.0    1.2    0
    one          1.2    0.0    1
    zero-edge    0.12   1.08   0
    q-past       0.125  1.2    x
    q_n-past     0.0    1.075  x
    one-past     1.2    0.125  x
} {
    test reset-level-$name "stored level of Q $q V and Q_N $q_n V" -body {
        reset::level $q $q_n 1.2
    } -result $level
}

test reset-errors-right "every edge right" -body {
    reset::errors {1 1 1 0 0 1 1} {1 1 1 0 0 1 1}
} -result 0

test reset-errors-one-wrong "the reset edge storing 1" -body {
    reset::errors {1 1 1 1 0 1 1} {1 1 1 0 0 1 1}
} -result 1

test reset-errors-midway "a latch between its rails" -body {
    reset::errors {1 1 1 0 x 1 1} {1 1 1 0 0 1 1}
} -result 1

test reset-errors-count "a level missing" -body {
    reset::errors {1 1 1 0 0 1} {1 1 1 0 0 1 1}
} -returnCodes error -result {6 levels read for 7 edges}

# ------------------------------------------------------------------------------
# Held node
# ------------------------------------------------------------------------------

# X over four periods of 3 ns in steps of 10 ps: it rests at 0.5 V at each
# trough, follows PC in cycles that store 1, and in cycle 2, which stores 0,
# holds level 1.2 ns into the cycle, between PC's 10% point (0.307 ns) and its
# peak.
proc held_trace {level {at 1.2}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set time [expr {$i * 0.01}]
        set phase [expr {fmod($time, 3.0)}]
        set pc [expr {0.6 * (1 - cos(2 * $pi * $time / 3.0))}]
        if {$time >= 6.0 && $time < 9.0} {
            set value [expr {abs($phase - $at) < 0.005 ? $level : 0.01}]
            if {$phase < 0.2} {
                set value 0.5
            }
        } else {
            set value [expr {max($pc, 0.5)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

foreach {level verdict} {0.251 {not met} 0.249 met} {
    test reset-held-$level "held node peaking at $level V" -body {
        lassign [held_trace $level] times values
        set figure [reset::upward [reset::held_peak $times $values {1 1 0 1} 3.0] 3]
        list $figure [judged pterfr_1_reset_held $figure]
    } -result [list $level $verdict]
}

test reset-held-before-tenth "X still resting before PC's 10% point" -body {
    lassign [held_trace 0.02] times values
    reset::held_peak $times $values {1 1 0 1} 3.0
} -result 0.02

test reset-held-after-peak "X high after PC's peak is not judged" -body {
    lassign [held_trace 0.9 1.6] times values
    reset::held_peak $times $values {1 1 0 1} 3.0
} -result 0.01

test reset-held-none "no edge that stores 0" -body {
    lassign [held_trace 0.02] times values
    reset::held_peak $times $values {1 1 1 1} 3.0
} -returnCodes error -result {no sample of X in a reset capture}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach {value decimals text} {
    0.251     3   0.251
    0.2501    3   0.251
    0.249     3   0.249
    0.25      3   0.250
    -0.0001   3   0.000
    1.999     2   2.00
    2.001     2   2.01
} {
    test reset-upward-$value-$decimals "$value rounded up to $decimals decimals" -body {
        reset::upward $value $decimals
    } -result $text
}

# Fight currents of 79.37 uA against the NMOS alone: agreement, and the row
# of the fight check
foreach {name fight verdict} {
    agreeing     79.371e-6  met
    within       80.9e-6    met
    past         81.0e-6    {not met}
    double       158.74e-6  {not met}
    half         39.685e-6  {not met}
    sign        -79.37e-6   {not met}
} {
    test reset-agreement-$name "fight current $fight A against 79.37 uA" -body {
        set result [dict create errors 0 held_peak 0.02 db_level 0.973 quiet 8e-8 fight $fight]
        set figures [reset::frequency_figures 333mhz $result 79.37e-6 1.2]
        set figure [dict get $figures fight_agreement_pct_333mhz]
        judged pterfr_1_fight_check $figure
    } -result $verdict
}

test reset-frequency-figures "figures of one frequency" -body {
    set result [dict create errors 1 held_peak 0.0231 db_level 0.97301 quiet 7.9979e-8 fight 79.371e-6]
    reset::frequency_figures 333mhz $result 79.37e-6 1.2
} -result {reset_errors_333mhz 1 held_peak_v_333mhz 0.024 db_level_v_333mhz 0.9730 db_level_pct_333mhz 81.08 quiet_na_333mhz 79.979 fight_ua_333mhz 79.371 nmos_alone_ua_333mhz 79.370 fight_agreement_pct_333mhz 0.01}

proc two_frequencies {held_333 held_500 level_333 level_500 agreement_333 agreement_500} {
    return [dict create \
        reset_errors_333mhz 1 held_peak_v_333mhz $held_333 db_level_v_333mhz $level_333 \
        db_level_pct_333mhz 81.08 fight_ua_333mhz 79.371 fight_agreement_pct_333mhz $agreement_333 \
        reset_errors_500mhz 2 held_peak_v_500mhz $held_500 db_level_v_500mhz $level_500 \
        db_level_pct_500mhz 81.07 fight_ua_500mhz 79.372 fight_agreement_pct_500mhz $agreement_500]
}

test reset-combined-first-larger "worse figures at 333 MHz" -body {
    reset::combined [two_frequencies 0.251 0.249 0.9720 0.9730 0.09 0.01] {333mhz 500mhz}
} -result {reset_errors 3 held_peak_v 0.251 db_level_v 0.9720 db_level_pct 81.07 fight_ua 79.372 fight_agreement_pct 0.09}

test reset-combined-second-larger "worse figures at 500 MHz" -body {
    reset::combined [two_frequencies 0.249 0.251 0.9730 0.9720 0.01 0.09] {333mhz 500mhz}
} -result {reset_errors 3 held_peak_v 0.251 db_level_v 0.9720 db_level_pct 81.07 fight_ua 79.372 fight_agreement_pct 0.09}

test reset-combined-missing "a figure of one frequency missing" -body {
    set figures [dict remove [two_frequencies 0.02 0.03 0.97 0.97 0.01 0.01] held_peak_v_500mhz]
    reset::combined $figures {333mhz 500mhz}
} -returnCodes error -result {figure held_peak_v_500mhz is missing}

test reset-combined-garbled "a figure that is no number" -body {
    reset::combined [two_frequencies 0.02 nan 0.97 0.97 0.01 0.01] {333mhz 500mhz}
} -returnCodes error -result {figure held_peak_v_500mhz is 'nan', not a number}

test reset-report "printed lines" -body {
    reset::report {fight_ua 79.371 reset_errors 0} {reset_errors fight_ua}
} -result "reset_errors = 0\nfight_ua = 79.371"

test reset-report-missing "a figure missing from the report" -body {
    reset::report {reset_errors 0} {reset_errors held_peak_v}
} -returnCodes error -result {figure held_peak_v is missing}

test reset-report-garbled "a figure that is no number" -body {
    reset::report {reset_errors 0 held_peak_v {}} {reset_errors held_peak_v}
} -returnCodes error -result {figure held_peak_v is '', not a number}

# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

test reset-window-mean "mean of a ramp while PC is low" -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    format %.6f [reset::window_mean $times $times 2 3.0]
} -result 6.000000

test reset-trace-missing "no waveform" -body {
    reset::analyse [file join $scratch none.txt] 1.2 3.0
} -returnCodes error -match glob -result {no waveform *none.txt}

test reset-trace-garbled "a value that is no number" -body {
    set path [write_file [file join $scratch garbled.txt] \
        " time v(pc)\n 0 0\n 1e-9 nan\n 2e-9 0.1\n"]
    reset::analyse $path 1.2 3.0
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

# ------------------------------------------------------------------------------
# Bench with a stand-in simulator
# ------------------------------------------------------------------------------

# The stand-in ngspice answers both decks of the bench. For a reset deck it
# writes an ideal cell at the deck's PC period: Q and Q_N take RESET_B 0.2 ns
# after each rising midpoint (D is 1), X follows PC in cycles that store 1
# and peaks at RESET_FAKE_HELD (0.02 V) in cycles that store 0, D_b sits at
# 0.81 VDD while RESET_B is low, and VDD delivers 80 uA at that level. For an
# NMOS deck it prints 80 uA scaled by the drain level over 0.81 VDD.
# RESET_FAKE picks a fault: late stores 1 at the first reset edge, double
# and sign spoil the fight current, fail exits with an error, garbled and
# none spoil the waveform, nofigure prints no NMOS current.
write_file [file join $fake_bin ngspice] {#!/usr/bin/env tclsh
set mode $env(RESET_FAKE)
set held [expr {[info exists env(RESET_FAKE_HELD)] ? $env(RESET_FAKE_HELD) : 0.02}]
set channel [open [lindex $argv end] r]
set deck [read $channel]
close $channel
set fight 80e-6
set share 0.81

if {[regexp -line {^vdrain drain 0 (\S+)$} $deck -> drain]} {
    regexp -line {^vgate gate 0 (\S+)$} $deck -> vdd
    if {$mode eq "nofigure"} {
        puts "vires current "
    } else {
        puts "vires current [expr {$fight * $drain / ($share * $vdd)}]"
    }
    exit 0
}
if {$mode eq "fail"} {
    exit 1
}

regexp -line {^vpc pc 0 sin\(\S+ \S+ (\S+) 0 0 -90\)$} $deck -> frequency
regexp -line {^vvdd vdd 0 (\S+)$} $deck -> vdd
regexp -line {^vreset reset_b 0 pwl\((.*)\)$} $deck -> source
regexp -line {^tran \S+ (\S+)n} $deck -> stop
regexp -line {^wrdata (\S+) (.*)$} $deck -> file vectors
set period [expr {1e9 / $frequency}]
set points [string map {n ""} $source]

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

# bit of each edge, read from RESET_B at its midpoint
set bits {}
for {set edge 0} {($edge + 0.25) * $period < $stop} {incr edge} {
    lappend bits [expr {[at $points [expr {($edge + 0.25) * $period}]] > $vdd / 2}]
}
if {$mode eq "late"} {
    set bits [lreplace $bits 3 3 1]
}

set pi [expr {acos(-1)}]
set lines [list " time [join $vectors]"]
set steps [expr {int(round($stop / 0.005))}]
for {set i 0} {$i <= $steps} {incr i} {
    set time [expr {$i * 0.005}]
    set pc [expr {$vdd / 2 * (1 - cos(2 * $pi * $time / $period))}]
    set reset [at $points $time]
    set cycle [expr {int(floor($time / $period))}]
    set stored 0
    for {set edge 0} {$edge < [llength $bits]} {incr edge} {
        if {$time >= ($edge + 0.25) * $period + 0.2} {
            set stored [lindex $bits $edge]
        }
    }
    if {[lindex $bits $cycle] == 0} {
        set x [expr {$held * $pc / $vdd}]
    } else {
        set x $pc
    }
    set d_b [expr {$share * ($vdd - $reset)}]
    set current [expr {-$fight * $d_b / ($share * $vdd)}]
    switch -- $mode {
        double {set current [expr {2 * $current}]}
        sign   {set current [expr {-$current}]}
    }
    set values [dict create v(pc) $pc v(reset_b) $reset v(q) [expr {$stored * $vdd}] \
        v(q_n) [expr {(1 - $stored) * $vdd}] v(xdut.x) $x v(xdut.y) 0 v(xdut.d_b) $d_b \
        i(vvdd) $current]
    set row [format " %.9e" [expr {$time * 1e-9}]]
    foreach vector $vectors {
        if {$mode eq "garbled" && $i == 10} {
            append row " nan"
        } else {
            append row [format " %.9e" [dict get $values $vector]]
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
write_file [file join $scratch cells.spice] ".subckt pterfr_1 D RESET_B PC Q Q_N VDD VSS\n.ends\n"

# Exit status and merged output of one bench run in a scratch folder of its
# own; settings override the environment of a typical run with the stand-in
# first on PATH.
proc run_bench {mode args} {
    set folder [file join $::scratch run_$mode]
    file delete -force $folder
    set settings [dict create \
        SIGNOFF_CORNER   typ_1p20V_25C \
        SIGNOFF_PROCESS  tt \
        SIGNOFF_VDD      1.2 \
        SIGNOFF_TEMP     25 \
        SIGNOFF_DIR      $folder \
        SIGNOFF_HEADER   [file join $::scratch header.sp] \
        SIGNOFF_NETLIST  [file join $::scratch cells.spice] \
        RESET_FAKE       $mode \
        PATH             $::fake_bin:$::env(PATH)]
    set settings [dict merge $settings $args]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $::bench 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
    }
    foreach name [dict keys $settings] {
        unset -nocomplain ::env($name)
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

proc figures {output names} {
    return [lmap name $names {figure $output $name}]
}

test reset-bench-ideal "ideal cell at both frequencies" -body {
    lassign [run_bench good] status output
    list $status [figures $output {reset_errors_333mhz reset_errors_500mhz reset_errors
        held_peak_v_333mhz held_peak_v db_level_v db_level_pct_500mhz fight_ua_333mhz
        nmos_alone_ua_500mhz fight_agreement_pct}]
} -result {0 {0 0 0 0.020 0.020 0.9720 81.00 80.000 80.000 0.00}}

test reset-bench-decks "decks of the reset and NMOS runs" -body {
    set folder [file join $scratch run_good]
    set deck [chain::read_text [file join $folder reset_500mhz deck.sp]]
    set nmos [chain::read_text [file join $folder nmos_500mhz deck.sp]]
    list [lsort [glob -tails -directory $folder *]] \
        [regexp -line {^xdut d reset_b pc q q_n vdd vss pterfr_1$} $deck] \
        [regexp -line {^vpc pc 0 sin\(0.6 0.6 500000000 0 0 -90\)$} $deck] \
        [regexp -line {^vd d 0 1.2$} $deck] \
        [regexp -line {^\.ic v\(q\)=0 v\(q_n\)=1.2$} $deck] \
        [regexp -line {^tran 0.001n 14.05n 0 0.002n$} $deck] \
        [regexp -line {^vdrain drain 0 0.972$} $nmos]
} -result {{nmos_333mhz nmos_500mhz reset_333mhz reset_500mhz} 1 1 1 1 1 1}

test reset-bench-late "a reset one edge late" -body {
    lassign [run_bench late] status output
    list $status [figures $output {reset_errors_333mhz reset_errors_500mhz reset_errors}]
} -result {0 {1 1 2}}

foreach {level verdict} {0.251 {not met} 0.249 met} {
    test reset-bench-held-$level "held node at $level V" -body {
        lassign [run_bench held RESET_FAKE_HELD $level] status output
        set figure [figure $output held_peak_v]
        list $status $figure [judged pterfr_1_reset_held $figure]
    } -result [list 0 $level $verdict]
}

foreach {mode agreement} {double 100.00 sign 200.00} {
    test reset-bench-fight-$mode "fight current spoilt: $mode" -body {
        lassign [run_bench $mode] status output
        set figure [figure $output fight_agreement_pct]
        list $status $figure [judged pterfr_1_fight_check $figure]
    } -result [list 0 $agreement {not met}]
}

foreach {mode message} {
    fail     {*deck reset_*: ngspice failed*}
    garbled  {*'nan' is not a number*}
    none     {*no waveform*reset.txt*}
    nofigure {*deck nmos_*: current printed no figure*}
} {
    test reset-bench-$mode "a run that fails: $mode" -body {
        lassign [run_bench $mode] status output
        list $status [string match $message $output] [figure $output reset_errors]
    } -result {1 1 missing}
}

test reset-bench-no-netlist "no netlist given" -body {
    lassign [run_bench good SIGNOFF_NETLIST ""] status output
    list $status [string match {*SIGNOFF_NETLIST is not set*} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
