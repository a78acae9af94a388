#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# fake_ngspice.tcl         stand-in ngspice for the DC clamp bench
# ------------------------------------------------------------------------------

# Answers the five decks of dc_clamp.tcl with an ideal clamp whose figures
# come from the environment: DC_FAKE_LEAKAGE_0 and DC_FAKE_LEAKAGE_VDD are
# the currents into PC (A), DC_FAKE_POSITIVE and DC_FAKE_NEGATIVE how far PC
# sits beyond its rails (V). Values print as ngspice's echo does, to six
# digits. DC_FAKE picks a fault:
#   fail      the positive deck exits with an error
#   garbled   the negative deck prints nan
#   nofigure  the negative deck prints no line
#   none      the sweep writes no file
#   short     the sweep stops one volt early

proc setting {name fallback} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return $fallback
}

set mode       [setting DC_FAKE good]
set leakage_0  [setting DC_FAKE_LEAKAGE_0    -3.6e-12]
set leakage_dd [setting DC_FAKE_LEAKAGE_VDD  1.17258e-9]
set positive   [setting DC_FAKE_POSITIVE     1.20804]
set negative   [setting DC_FAKE_NEGATIVE     0.847888]

set channel [open [lindex $argv end] r]
set deck [read $channel]
close $channel
regexp -line {^vvdd vdd 0 (\S+)$} $deck -> vdd

proc echo {name value} {
    puts [format "vires %s %.5E" $name $value]
}

# leakage decks
if {[regexp -line {^vpc pc 0 (\S+)$} $deck -> volts] && [regexp -line {^op$} $deck]} {
    echo current [expr {$volts == 0 ? $leakage_0 : $leakage_dd}]
    exit 0
}

# forced current decks
if {[regexp -line {^ipc 0 pc (\S+)$} $deck -> current]} {
    if {$current > 0} {
        if {$mode eq "fail"} {
            puts "Error: the stand-in failed"
            exit 1
        }
        echo pc [expr {$vdd + $positive}]
    } elseif {$mode eq "garbled"} {
        puts "vires pc nan"
    } elseif {$mode ne "nofigure"} {
        echo pc [expr {-$negative}]
    }
    exit 0
}

# sweep deck: a 1 kOhm resistor
regexp -line {^dc vpc (\S+) (\S+) (\S+)$} $deck -> start stop step
regexp -line {^wrdata (\S+) pc_current$} $deck -> path
if {$mode eq "short"} {
    set stop [expr {$stop - 1.0}]
}
set count [expr {int(round(($stop - $start) / $step))}]
set lines [list " v-sweep         pc_current     "]
for {set k 0} {$k <= $count} {incr k} {
    set volts [expr {$start + $k * $step}]
    set current [expr {$volts / 1e3}]
    lappend lines [format "% .8e % .8e " $volts $current]
}
if {$mode ne "none"} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
echo points [expr {$count + 1}]
exit 0
