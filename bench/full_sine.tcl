#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# full_sine.tcl            delay and slew of a TERF cell under a running sine PC
# ------------------------------------------------------------------------------
#
# The cells run on a full sine, which turns round a quarter period after the
# capturing midpoint. At every PC transition of the Liberty's index, with
# each output loaded at its max_capacitance, the bench captures 1 and, in a
# run of its own, 0 on the extracted netlist. It compares the delay and slew
# of Q and Q_N with the Liberty's tables, which OpenSTA reads bilinearly at
# that load, and asks that both outputs are within 10% of their rails when
# the next edge starts: the completed capture that max_capacitance promises.
#
# The deck is its own: PC comes from ngspice's sine source, and D changes a
# quarter period before the capturing midpoint on a 0.25 ns ramp, after two
# cycles that store the other value.
#
# Figures, each printed once a point:
#   delay_share, slew_share  |ngspice - Liberty| over the larger of 5% of
#                            the Liberty's figure and 2 ps (1 is the limit)
#   incomplete               1 where an output is not within 10% of its
#                            rail when the next edge starts
#   tq_rise_590_share,       delay_share of Q at the 0.59 ns transition
#   tq_fall_590_share        (500 MHz), printed once
# The ns figures behind each point go to standard error, for the log.

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char engine.tcl]
source [file join $root char flipflop.tcl]
source [file join $root char libread.tcl]
source [file join $root bench chain.tcl]

namespace eval full {
    # Limit of the specification: within 5% or 2 ps of ngspice
    variable share 0.05
    variable floor 0.002

    # Data ramp (10 to 90%, ns) and the cycles that store the old value first
    variable data_slew 0.25
    variable lead 2

    # An output within this share of VDD of its rail has completed
    variable rail_share 0.1

    # Largest time step (ns): ngspice's sine source sets no break points,
    # and at 37 ps a 0.19 ns fall of pterf_1's Q at the 1.476 ns transition
    # read 7% long against a run at a tenth of that step
    variable max_step 0.01

    # PC transition (ns) whose Q delays are printed under names of their own
    variable named_transition 0.590

    # Liberty tables of each output for a new value of Q: delay and slew
    variable tables {
        Q   1 cell_rise rise_transition
        Q   0 cell_fall fall_transition
        Q_N 0 cell_rise rise_transition
        Q_N 1 cell_fall fall_transition
    }

    variable results
}

# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

# Distance of a simulated figure from the Liberty's, as a share of the limit
# of 5% of the Liberty's figure or 2 ps, whichever is more
proc full::limit_share {simulated stated} {
    variable share
    variable floor
    foreach value [list $simulated $stated] {
        if {![char::number $value]} {
            return -code error "'$value' is not a figure"
        }
    }
    if {$stated <= 0} {
        return -code error "Liberty figure $stated is not a time"
    }
    return [expr {abs($simulated - $stated) / max($share * $stated, $floor)}]
}

# Both outputs within rail_share of the rails of the new value of Q
proc full::completed {q q_n new_value vdd} {
    variable rail_share
    foreach value [list $q $q_n $vdd] {
        if {![char::number $value]} {
            return -code error "'$value' is not a voltage"
        }
    }
    set low [expr {$rail_share * $vdd}]
    set high [expr {(1.0 - $rail_share) * $vdd}]
    if {$new_value} {
        return [expr {$q >= $high && $q_n <= $low}]
    }
    return [expr {$q <= $low && $q_n >= $high}]
}

# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

# The PC transitions of the index, each output's max_capacitance and every
# table value at that load. Every lookup runs before any deck, so a bad
# Liberty stops the bench unsimulated.
proc full::figures {library cell} {
    variable tables
    set capture [libread::capture_edge $library $cell]
    set cell_group [libread::one $library cell $cell]
    set figures [dict create capture $capture]
    set transitions ""
    foreach {pin new delay_table slew_table} $tables {
        set load [libread::attribute [libread::one $cell_group pin $pin] max_capacitance]
        if {![libread::number $load] || $load <= 0} {
            return -code error "$cell/$pin max_capacitance '$load' is not a load"
        }
        dict set figures load $pin $load
        set timing [libread::timing $library $cell $pin PC ${capture}_edge]
        foreach table [list $delay_table $slew_table] {
            lassign [libread::grid $timing $table] index
            if {$transitions eq ""} {
                set transitions $index
            } elseif {$index ne $transitions} {
                return -code error "$cell/$pin $table has PC transitions {$index}, not {$transitions}"
            }
        }
        foreach transition $transitions {
            dict set figures $transition $new $pin delay [libread::interpolate $timing $delay_table $transition $load]
            dict set figures $transition $new $pin slew [libread::interpolate $timing $slew_table $transition $load]
        }
    }
    dict set figures transitions $transitions
    return $figures
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# One capture of new_value under a running sine, with both outputs loaded
proc full::deck {settings name transition new_value loads} {
    variable data_slew
    variable lead
    variable max_step
    set vdd [dict get $settings SIGNOFF_VDD]
    set old [expr {!$new_value}]
    set period [char::period $transition]
    set middle [expr {($lead + 0.25) * $period}]
    set change [expr {$lead * $period}]
    set ramp [expr {$data_slew / 0.8}]
    set next [expr {($lead + 1) * $period}]
    set stop [expr {$middle + 3 * $period + 8.0}]
    set low [expr {$old ? $vdd : 0}]
    set high [expr {$old ? 0 : $vdd}]

    # a rising-edge cell's sine starts at its trough, a falling-edge one's at
    # its peak
    set phase [expr {$char::edge eq "rising" ? -90 : 90}]
    set text "* $name: $char::cell under a running sine PC at [dict get $settings SIGNOFF_CORNER]\n"
    append text ".include [file normalize [dict get $settings SIGNOFF_HEADER]]\n"
    append text ".include [file normalize [dict get $settings SIGNOFF_NETLIST]]\n"
    append text "xdut [string tolower $char::ports] $char::cell\n"
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    append text [char::held D]
    foreach {pin load} $loads {
        append text "cload_[string tolower $pin] [string tolower $pin] 0 [format %gp $load]\n"
    }
    append text [format "vpc pc 0 sin(%.6g %.6g %.9g 0 0 %d)\n" [expr {$vdd / 2}] [expr {$vdd / 2}] [expr {1e9 / $period}] $phase]
    append text [format "vd d 0 pwl(0 %g %.6gn %g %.6gn %g)\n" $low [expr {$change - $ramp / 2}] $low [expr {$change + $ramp / 2}] $high]
    append text "[format {.ic v(q)=%g v(q_n)=%g} $low $high]\n"

    set from [format %.6gn [expr {$change - $ramp / 2}]]
    set measures {}
    foreach {pin sense} [list q [expr {$new_value ? "rise" : "fall"}] q_n [expr {$new_value ? "fall" : "rise"}]] {
        foreach {level share} {t50 0.5 t10 0.1 t90 0.9} {
            lappend measures "${level}_$pin when v($pin)=[expr {$share * $vdd}] $sense=1 from=$from"
        }
        lappend measures "next_$pin find v($pin) at=[format %.6gn $next]"
    }
    append text [char::control $max_step $stop $measures]
    return [list $text $middle]
}

# Delay from the capturing midpoint to the 50% crossing and 10 to 90% slew
# (ns) of Q and Q_N, and both outputs' volts where the next edge starts
proc full::capture {settings transition new_value loads} {
    variable results
    set name full_${transition}_$new_value
    lassign [deck $settings $name $transition $new_value $loads] text middle
    set figures [char::run $name $text {t50_q t10_q t90_q next_q t50_q_n t10_q_n t90_q_n next_q_n}]
    set result [dict create]
    foreach {pin key} {Q q Q_N q_n} {
        dict set result $pin delay [expr {[dict get $figures t50_$key] * 1e9 - $middle}]
        dict set result $pin slew [expr {abs([dict get $figures t90_$key] - [dict get $figures t10_$key]) * 1e9}]
        dict set result $pin next [dict get $figures next_$key]
    }
    dict set results $transition $new_value $result
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Figure lines for signoff, and detail lines for the log
proc full::report {figures results vdd} {
    variable tables
    variable named_transition
    set lines {}
    set details {}
    foreach transition [dict get $figures transitions] {
        foreach new {1 0} {
            set run [dict get $results $transition $new]
            foreach {pin table_new delay_table slew_table} $tables {
                if {$table_new != $new} {
                    continue
                }
                set edge [expr {($pin eq "Q") == $new ? "rise" : "fall"}]
                foreach figure {delay slew} {
                    set simulated [dict get $run $pin $figure]
                    set stated [dict get $figures $transition $new $pin $figure]
                    set share [limit_share $simulated $stated]
                    lappend lines [format "%s_share = %.4f" $figure $share]
                    if {$pin eq "Q" && $figure eq "delay" && abs($transition - $named_transition) < 1e-9} {
                        lappend lines [format "tq_%s_590_share = %.4f" $edge $share]
                    }
                    lappend details [format "PC %.3f ns %-3s %s %.1f fF %-5s ngspice %8.4f ns, Liberty %8.4f ns, %+7.2f%%" \
                        $transition $pin $edge [expr {[dict get $figures load $pin] * 1000}] $figure \
                        $simulated $stated [expr {100.0 * ($simulated - $stated) / $stated}]]
                }
            }
            set q [dict get $run Q next]
            set q_n [dict get $run Q_N next]
            lappend lines "incomplete = [expr {![completed $q $q_n $new $vdd]}]"
            lappend details [format "PC %.3f ns capture of %d, at the next edge Q %.3f V, Q_N %.3f V" $transition $new $q $q_n]
        }
    }
    if {[lsearch -glob $lines tq_*] < 0} {
        return -code error "the Liberty's PC index has no point at $named_transition ns"
    }
    return [list [join $lines \n] [join $details \n]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc full::main {arguments} {
    variable results
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni [dict keys $char::capture_edges]} {
        return -code error "usage: full_sine.tcl CELL, CELL one of [join [dict keys $char::capture_edges] {, }]"
    }
    set cell [lindex $arguments 0]
    set settings [chain::environment]
    set corner [dict get $settings SIGNOFF_CORNER]
    if {![dict exists $char::corners $corner]} {
        return -code error "unknown corner $corner"
    }
    set folder [expr {[info exists ::env(FULL_SINE_LIBERTY)] ? $::env(FULL_SINE_LIBERTY) : [file join $::root lib]}]
    set library [libread::read_corner [file join $folder vires_$corner.lib] $corner]

    set char::corner $corner
    set char::netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    char::cell $cell
    set figures [figures $library $cell]
    if {[dict get $figures capture] ne $char::edge} {
        return -code error "the Liberty clocks $cell on the [dict get $figures capture] edge, the characteriser on the $char::edge"
    }

    # two runs at a time, as signoff may run the corners side by side
    set char::rundir [file normalize [dict get $settings SIGNOFF_DIR]]
    set char::workers 2
    file mkdir $char::rundir
    set results [dict create]
    set loads [list Q [dict get $figures load Q] Q_N [dict get $figures load Q_N]]
    set tasks {}
    foreach transition [dict get $figures transitions] {
        foreach new {1 0} {
            lappend tasks [list full::capture $settings $transition $new $loads]
        }
    }
    char::run_all $tasks

    lassign [report $figures $results [dict get $settings SIGNOFF_VDD]] lines details
    puts $lines
    puts stderr $details
    puts stderr [format "full_sine: %d ngspice runs, %.2f s CPU" $char::runs $char::cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {full::main $argv} message]} {
        puts stderr "full_sine: $message"
        exit 1
    }
}
