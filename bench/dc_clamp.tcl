#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# dc_clamp.tcl             leakage and clamp voltages of the PC clamp
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char engine.tcl]
source [file join $root bench chain.tcl]

namespace eval clamp {
    # supplies of each cell beside VDD and VSS, in V
    variable cells {
        pc_clamp {}
        pc_pad   {IOVDD 3.3 IOVSS 0}
    }

    # PC sweep from this far below VSS to as far above VDD, and its step (V)
    variable overdrive 1.5
    variable step      0.01

    # current forced into and drawn out of PC (A)
    variable forced    10e-3

    # decimals of the leakage and clamp figures
    variable decimals  4

    variable trace     sweep.txt
    variable results
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# A deck of the cell with its supplies, a PC source and a control block
proc clamp::deck {settings cell title source control} {
    variable cells
    set vdd [dict get $settings SIGNOFF_VDD]
    set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    set ports [chain::ports [chain::read_text $netlist] $cell]
    set nets [dict create PC pc VDD vdd VSS vss]
    set supplies [dict merge [dict create VDD $vdd VSS 0] [dict get $cells $cell]]

    set text "* $cell at [dict get $settings SIGNOFF_CORNER]: $title\n"
    append text ".include [file normalize [dict get $settings SIGNOFF_HEADER]]\n"
    append text ".include $netlist\n"
    append text ".option reltol=1e-4 abstol=1e-14\n\n"

    # supplies and PC
    dict for {port volts} $supplies {
        set net [string tolower $port]
        dict set nets $port $net
        append text "v$net $net 0 $volts\n"
    }
    append text $source\n\n
    append text [chain::instance xdut $cell $ports $nets] \n

    append text "\n.control\nset num_threads=1\n"
    append text $control
    append text "quit\n.endc\n.end\n"
    return $text
}

# Current into PC with PC held at volts. ngspice counts a source's current
# positive into its first node, so the current into PC is -i(vpc).
proc clamp::leakage_deck {settings cell volts} {
    set control "op\nlet current = -i(vpc)\necho \"vires current \$&current\"\n"
    return [deck $settings $cell "PC held at [format %g $volts] V" \
        "vpc pc 0 [format %g $volts]" $control]
}

# PC voltage with current forced into PC; a negative current draws it out.
# A source's current runs from its first node through it to its second.
proc clamp::clamp_deck {settings cell current} {
    set control "op\nlet volts = v(pc)\necho \"vires pc \$&volts\"\n"
    return [deck $settings $cell "[format %g $current] A forced into PC" \
        "ipc 0 pc [format %g $current]" $control]
}

# Current into PC over the sweep, written to path
proc clamp::sweep_deck {settings cell path} {
    variable step
    lassign [sweep_span [dict get $settings SIGNOFF_VDD]] start stop
    set control [format "dc vpc %g %g %g\n" $start $stop $step]
    append control "let pc_current = -i(vpc)\n"
    append control "set wr_singlescale\nset wr_vecnames\n"
    append control "wrdata $path pc_current\n"
    append control "let points = length(pc_current)\n"
    append control "echo \"vires points \$&points\"\n"
    return [deck $settings $cell "PC swept" "vpc pc 0 0" $control]
}

proc clamp::sweep_span {vdd} {
    variable overdrive
    return [list [expr {-$overdrive}] [expr {$vdd + $overdrive}]]
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

# PC voltages and currents of the sweep's wrdata file, which must run in
# rising steps from start to stop
proc clamp::read_sweep {path start stop} {
    variable step
    if {![file readable $path]} {
        return -code error "no sweep $path"
    }
    set lines [split [string trim [chain::read_text $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {v-sweep pc_current}} {
        return -code error "$path has no columns v-sweep and pc_current"
    }
    set volts {}
    set currents {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2} {
            return -code error "$path line $row: [llength $values] values for 2 columns"
        }
        foreach value $values {
            if {![char::number $value]} {
                return -code error "$path line $row: '$value' is not a number"
            }
        }
        lassign $values at current
        if {[llength $volts] > 0 && $at <= [lindex $volts end]} {
            return -code error "$path line $row: the sweep does not rise"
        }
        lappend volts $at
        lappend currents $current
    }
    if {[llength $volts] < 2} {
        return -code error "$path holds no sweep"
    }

    set slack [expr {$step / 2.0}]
    if {abs([lindex $volts 0] - $start) > $slack || abs([lindex $volts end] - $stop) > $slack} {
        return -code error "$path runs from [lindex $volts 0] to [lindex $volts end] V, not $start to $stop V"
    }
    return [list $volts $currents]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Larger magnitude of two currents
proc clamp::larger_magnitude {first second} {
    foreach value [list $first $second] {
        if {![char::number $value]} {
            return -code error "current '$value' is not a number"
        }
    }
    return [expr {max(abs($first), abs($second))}]
}

# A figure rounded up at decimals, printed with them
proc clamp::upward {value decimals} {
    return [format %.${decimals}f [char::rounded_up $value $decimals]]
}

# Figures from the runs' values: currents into PC at 0 V and VDD and at
# both ends of the sweep (A), PC with current forced in and drawn out (V)
proc clamp::figures {measured vdd} {
    variable decimals
    foreach name {leakage_0 leakage_vdd positive negative sweep_low sweep_high} {
        if {![dict exists $measured $name]} {
            return -code error "value $name is missing"
        }
        set value [dict get $measured $name]
        if {![char::number $value]} {
            return -code error "value $name is '$value', not a number"
        }
        set $name $value
    }
    set leakage [larger_magnitude $leakage_0 $leakage_vdd]
    return [list \
        leakage_na     [upward [expr {$leakage * 1e9}] $decimals] \
        positive_v     [upward [expr {$positive - $vdd}] $decimals] \
        negative_v     [upward [expr {0.0 - $negative}] $decimals] \
        leakage_0_na   [upward [expr {abs($leakage_0) * 1e9}] $decimals] \
        leakage_vdd_na [upward [expr {abs($leakage_vdd) * 1e9}] $decimals] \
        sweep_low_ma   [format %.3f [expr {$sweep_low * 1e3}]] \
        sweep_high_ma  [format %.3f [expr {$sweep_high * 1e3}]]]
}

# Every figure as "name = number" lines, in the order of the list; an
# unreadable one stops the report before anything is printed.
proc clamp::report {figures} {
    set lines {}
    foreach {name value} $figures {
        if {![char::number $value]} {
            return -code error "figure $name is '$value', not a number"
        }
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc clamp::simulate {name text value} {
    variable results
    set found [char::run $name $text [list $value]]
    dict set results $name [dict get $found $value]
}

proc clamp::main {arguments} {
    variable cells
    variable forced
    variable trace
    variable results
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni [dict keys $cells]} {
        return -code error "usage: dc_clamp.tcl CELL, CELL one of [join [dict keys $cells] {, }]"
    }
    set cell [lindex $arguments 0]
    set settings [chain::environment]
    set vdd [dict get $settings SIGNOFF_VDD]
    set char::rundir [file normalize [dict get $settings SIGNOFF_DIR]]

    # One run at a time, as signoff may run the three corners side by side
    # and the runs take a fraction of a second each.
    set char::workers 1
    file mkdir $char::rundir

    # A sweep left by an earlier run in the same folder would pass for this
    # one's, so it goes first.
    set path [file join $char::rundir $trace]
    file delete $path

    set runs [list \
        leakage_0   [leakage_deck $settings $cell 0]               current \
        leakage_vdd [leakage_deck $settings $cell $vdd]            current \
        positive    [clamp_deck $settings $cell $forced]           pc      \
        negative    [clamp_deck $settings $cell [expr {-$forced}]] pc      \
        sweep       [sweep_deck $settings $cell $path]             points]
    set tasks {}
    foreach {name text value} $runs {
        lappend tasks [list clamp::simulate $name $text $value]
    }
    set results [dict create]
    char::run_all $tasks

    lassign [read_sweep $path {*}[sweep_span $vdd]] volts currents
    if {[llength $volts] != [dict get $results sweep]} {
        return -code error "$path holds [llength $volts] points, ngspice reported [dict get $results sweep]"
    }
    dict set results sweep_low [lindex $currents 0]
    dict set results sweep_high [lindex $currents end]

    puts [report [figures $results $vdd]]
    puts stderr [format "dc_clamp: %d ngspice runs, %.2f s CPU" $char::runs $char::cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clamp::main $argv} message]} {
        puts stderr "dc_clamp: $message"
        exit 1
    }
    exit 0
}
