#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# reset_flop.tcl           synchronous reset and fight current of pterfr_1
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char engine.tcl]
source [file join $root bench energy.tcl]
source [file join $root bench chain.tcl]

namespace eval reset {
    variable cell       pterfr_1
    variable schematic  [file join $::root cells pterfr_1 pterfr_1.spice]

    # PC period of each run in ns
    variable frequencies [dict create 333mhz 3.0 500mhz 2.0]

    # Bit that each rising PC edge must store. D is 1 throughout, so the
    # list is also RESET_B at each edge. The reset is held for two edges, so
    # that the trough between them gives a settled window for the fight
    # current.
    variable stored {1 1 1 0 0 1 1}

    # RESET_B slew (10 to 90%) and simulation steps in ns
    variable slew       0.1
    variable step       0.001
    variable max_step   0.002
    variable tail       0.05

    # about one sg13g2_inv_1 input on each output (F)
    variable load       3e-15

    # Q and Q_N must lie within this share of VDD of their rails
    variable rail_share 0.1

    # a PC midpoint this far from its place (ns) means a wrong source
    variable pc_slack   0.01
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Model and parameters of the first inverter's NMOS in the schematic, which
# pulls D_b down from D
proc reset::input_nmos {path} {
    set text [chain::read_text $path]
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line {^XMN1[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*(.*)$} \
            $text -> drain gate source bulk model parameters]} {
        return -code error "$path has no device XMN1"
    }
    if {[string tolower "$drain $gate $source $bulk $model"] ne "d_b d vss vss sg13_lv_nmos"} {
        return -code error "XMN1 of $path is not the sg13_lv_nmos from D_b to VSS gated by D"
    }
    if {![regexp {\mw=\S+} $parameters] || ![regexp {\ml=\S+} $parameters]} {
        return -code error "XMN1 of $path has no width or length"
    }
    return [list $model [string trim $parameters]]
}

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

# RESET_B in V, ramping at the trough before each edge whose bit differs
# from the last one, as PWL points in ns
proc reset::reset_points {stored period vdd} {
    variable slew
    return [chain::bit_points $stored $period $vdd $slew]
}

# Troughs (as PC cycle counts) of the two current windows: the last one with
# RESET_B high on both sides before the first with it low on both sides
proc reset::troughs {stored} {
    set reference ""
    for {set trough 1} {$trough < [llength $stored]} {incr trough} {
        set before [lindex $stored $trough-1]
        set after [lindex $stored $trough]
        if {$before == 1 && $after == 1} {
            set reference $trough
        } elseif {$before == 0 && $after == 0} {
            if {$reference eq ""} {
                return -code error "no trough with RESET_B high before the reset"
            }
            return [list $reference $trough]
        }
    }
    return -code error "no trough with the reset held on both sides"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc reset::deck {settings period} {
    variable cell
    variable stored
    variable step
    variable max_step
    variable tail
    variable load
    set vdd [dict get $settings SIGNOFF_VDD]
    set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    set ports [chain::ports [chain::read_text $netlist] $cell]
    set nets [dict create D d RESET_B reset_b PC pc Q q Q_N q_n VDD vdd VSS vss]

    set text "* reset of $cell at [dict get $settings SIGNOFF_CORNER], PC period [format %g $period] ns\n"
    append text ".include [file normalize [dict get $settings SIGNOFF_HEADER]]\n"
    append text ".include $netlist\n"
    append text ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17\n\n"

    # supplies, PC from its trough and the inputs
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    set half [expr {$vdd / 2.0}]
    append text [format "vpc pc 0 sin(%g %g %.12g 0 0 -90)\n" $half $half [expr {1e9 / $period}]]
    append text "vd d 0 $vdd\n"
    append text "vreset reset_b 0 [char::pwl [reset_points $stored $period $vdd]]\n\n"

    append text [chain::instance xdut $cell $ports $nets] \n
    append text "cq q 0 $load\ncqn q_n 0 $load\n"

    # The latch starts at 0, so that the first edge stores a 1 it did not
    # hold already.
    append text ".ic v(q)=0 v(q_n)=$vdd\n"

    set stop [expr {[llength $stored] * $period + $tail}]
    set vectors {v(pc) v(reset_b) v(q) v(q_n) v(xdut.x) v(xdut.y) v(xdut.d_b) i(vvdd)}
    append text "\n.control\nset num_threads=1\n"
    append text [format "tran %gn %gn 0 %gn\n" $step $stop $max_step]
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata reset.txt [join $vectors]\n"
    append text "let points = length(time)\n"
    append text "echo \"vires points \$&points\"\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# Operating point of the input NMOS on its own: gate at VDD, drain at the D_b
# level of the reset run, and the current into its drain
proc reset::nmos_deck {settings device drain} {
    variable cell
    lassign $device model parameters
    set vdd [dict get $settings SIGNOFF_VDD]
    set text "* input NMOS of $cell alone at [dict get $settings SIGNOFF_CORNER], drain at [format %.6g $drain] V\n"
    append text ".include [file normalize [dict get $settings SIGNOFF_HEADER]]\n"
    append text "vgate gate 0 $vdd\nvdrain drain 0 [format %.6g $drain]\n"
    append text "xnmos drain gate 0 0 $model $parameters\n"
    append text ".control\nset num_threads=1\nop\n"
    append text "let current = -i(vdrain)\n"
    append text "echo \"vires current \$&current\"\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

# Time from a trough to PC's 10% point, as a share of the period
proc reset::tenth {} {
    return [expr {acos(0.8) / (2 * acos(-1))}]
}

# Rising PC midpoints in ns must lie a quarter period after each trough.
proc reset::check_pc {times pc vdd period count} {
    variable pc_slack
    set rising {}
    foreach {at sense} [chain::crossings $times $pc [expr {$vdd / 2.0}]] {
        if {$sense eq "rise"} {
            lappend rising $at
        }
    }
    if {[llength $rising] < $count} {
        return -code error "[llength $rising] rising PC edges for $count"
    }
    for {set edge 0} {$edge < $count} {incr edge} {
        set expected [expr {($edge + 0.25) * $period}]
        if {abs([lindex $rising $edge] - $expected) > $pc_slack} {
            return -code error "rising PC midpoint $edge at [lindex $rising $edge] ns, not $expected ns"
        }
    }
}

# Stored bit read from Q and Q_N: 0 or 1 when both lie near their rails,
# x otherwise
proc reset::level {q q_n vdd} {
    variable rail_share
    set low [expr {$rail_share * $vdd}]
    set high [expr {(1.0 - $rail_share) * $vdd}]
    if {$q <= $low && $q_n >= $high} {
        return 0
    }
    if {$q >= $high && $q_n <= $low} {
        return 1
    }
    return x
}

# Edges whose level differs from the expected bit
proc reset::errors {levels stored} {
    if {[llength $levels] != [llength $stored]} {
        return -code error "[llength $levels] levels read for [llength $stored] edges"
    }
    set count 0
    foreach level $levels bit $stored {
        if {$level ne $bit} {
            incr count
        }
    }
    return $count
}

# Largest value of the held node X from PC's 10% point to the peak of each
# edge that must store 0
proc reset::held_peak {times x stored period} {
    set start_share [tenth]
    set peak ""
    set edge 0
    foreach bit $stored {
        if {$bit == 0} {
            set start [expr {($edge + $start_share) * $period}]
            set stop [expr {($edge + 0.5) * $period}]
            foreach time $times value $x {
                if {$time >= $start && $time <= $stop && ($peak eq "" || $value > $peak)} {
                    set peak $value
                }
            }
        }
        incr edge
    }
    if {$peak eq ""} {
        return -code error "no sample of X in a reset capture"
    }
    return $peak
}

# Mean of a trace while PC is below its 10% point around a trough
proc reset::window_mean {times values trough period} {
    set half [expr {[tenth] * $period}]
    set start [expr {$trough * $period - $half}]
    set stop [expr {$trough * $period + $half}]
    return [expr {[energy::integral $times $values $start $stop] / ($stop - $start)}]
}

# Stored levels, held peak, D_b level (V), quiet current with RESET_B high
# and fight current (A) of one run. ngspice counts a source's current
# positive into it, so the current drawn from VDD is the negative of i(vvdd).
proc reset::analyse {path vdd period} {
    variable stored
    set wave [energy::read_wave $path]
    set times {}
    foreach time [energy::column $wave time] {
        lappend times [expr {$time * 1e9}]
    }
    set count [llength $stored]
    set last [expr {$count * $period}]
    if {[lindex $times end] < $last} {
        return -code error "$path ends at [lindex $times end] ns, before $last ns"
    }
    check_pc $times [energy::column $wave v(pc)] $vdd $period $count

    # Q and Q_N three quarters of a period after each edge
    set q [energy::column $wave v(q)]
    set q_n [energy::column $wave v(q_n)]
    set levels {}
    for {set edge 0} {$edge < $count} {incr edge} {
        set at [expr {($edge + 1) * $period}]
        lappend levels [level [chain::value_at $times $q $at] [chain::value_at $times $q_n $at] $vdd]
    }

    set peak [held_peak $times [energy::column $wave v(xdut.x)] $stored $period]

    lassign [troughs $stored] reference fight
    set current [lmap value [energy::column $wave i(vvdd)] {expr {-$value}}]
    set d_b [energy::column $wave v(xdut.d_b)]
    set level [window_mean $times $d_b $fight $period]
    set quiet [window_mean $times $current $reference $period]
    set drawn [expr {[window_mean $times $current $fight $period] - $quiet}]
    return [dict create levels $levels errors [errors $levels $stored] \
        held_peak $peak db_level $level quiet $quiet fight $drawn]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# A figure rounded up at the given number of decimals, so that a value
# just above a maximum never prints as the maximum itself.
proc reset::upward {value decimals} {
    set scale [expr {10.0 ** $decimals}]
    set text [format %.${decimals}f [expr {ceil($value * $scale - 1e-6) / $scale}]]
    if {$text == 0} {
        set text [format %.${decimals}f 0]
    }
    return $text
}

# Figures of one frequency from its run and its NMOS run
proc reset::frequency_figures {suffix result nmos_current vdd} {
    set fight [dict get $result fight]
    set level [dict get $result db_level]
    return [list \
        reset_errors_$suffix        [dict get $result errors] \
        held_peak_v_$suffix         [upward [dict get $result held_peak] 3] \
        db_level_v_$suffix          [format %.4f $level] \
        db_level_pct_$suffix        [format %.2f [expr {100.0 * $level / $vdd}]] \
        quiet_na_$suffix            [format %.3f [expr {[dict get $result quiet] * 1e9}]] \
        fight_ua_$suffix            [format %.3f [expr {$fight * 1e6}]] \
        nmos_alone_ua_$suffix       [format %.3f [expr {$nmos_current * 1e6}]] \
        fight_agreement_pct_$suffix [upward [energy::error_pct $fight $nmos_current] 2]]
}

# Figures over both frequencies: errors added, the worse of the others
proc reset::combined {figures suffixes} {
    set found {}
    foreach {name rule} {
        reset_errors        sum
        held_peak_v         max
        db_level_v          min
        db_level_pct        min
        fight_ua            max
        fight_agreement_pct max
    } {
        set values {}
        foreach suffix $suffixes {
            if {![dict exists $figures ${name}_$suffix]} {
                return -code error "figure ${name}_$suffix is missing"
            }
            set value [dict get $figures ${name}_$suffix]
            if {![char::number $value]} {
                return -code error "figure ${name}_$suffix is '$value', not a number"
            }
            lappend values $value
        }
        switch -- $rule {
            sum {lappend found $name [tcl::mathop::+ {*}$values]}
            max {lappend found $name [tcl::mathfunc::max {*}$values]}
            min {lappend found $name [tcl::mathfunc::min {*}$values]}
        }
    }
    return $found
}

# Every figure of the bench, as "name = number" lines; a missing or
# unreadable one stops the report before anything is printed.
proc reset::report {figures expected} {
    set lines {}
    foreach name $expected {
        if {![dict exists $figures $name]} {
            return -code error "figure $name is missing"
        }
        set value [dict get $figures $name]
        if {![char::number $value]} {
            return -code error "figure $name is '$value', not a number"
        }
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

proc reset::expected_figures {suffixes} {
    set names {}
    foreach suffix $suffixes {
        foreach name {reset_errors held_peak_v db_level_v db_level_pct quiet_na
                      fight_ua nmos_alone_ua fight_agreement_pct} {
            lappend names ${name}_$suffix
        }
    }
    lappend names reset_errors held_peak_v db_level_v db_level_pct fight_ua fight_agreement_pct
    return $names
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The reset run of one frequency, then its input NMOS alone at the D_b
# level that it measured
proc reset::simulate {frequency settings device} {
    variable frequencies
    variable results
    set period [dict get $frequencies $frequency]
    set name reset_$frequency
    set path [file join $char::rundir $name reset.txt]

    # A waveform left by an earlier run in the same folder would pass for
    # this one's, so it goes first.
    file delete $path
    char::run $name [deck $settings $period] {points}
    set result [analyse $path [dict get $settings SIGNOFF_VDD] $period]

    set alone [char::run nmos_$frequency [nmos_deck $settings $device [dict get $result db_level]] {current}]
    dict set result nmos [dict get $alone current]
    dict set results $frequency $result
}

proc reset::main {} {
    variable frequencies
    variable schematic
    variable results
    set settings [chain::environment]
    set device [input_nmos $schematic]
    set vdd [dict get $settings SIGNOFF_VDD]

    set char::rundir [file normalize [dict get $settings SIGNOFF_DIR]]
    set char::workers 2
    set results [dict create]
    set tasks {}
    foreach frequency [dict keys $frequencies] {
        lappend tasks [list reset::simulate $frequency $settings $device]
    }
    char::run_all $tasks

    set figures [dict create]
    foreach frequency [dict keys $frequencies] {
        set result [dict get $results $frequency]
        set figures [dict merge $figures \
            [frequency_figures $frequency $result [dict get $result nmos] $vdd]]
    }
    set suffixes [dict keys $frequencies]
    set figures [dict merge $figures [combined $figures $suffixes]]
    puts [report $figures [expected_figures $suffixes]]
    puts stderr [format "reset_flop: %d ngspice runs, %.2f s CPU" $char::runs $char::cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reset::main} message]} {
        puts stderr "reset_flop: $message"
        exit 1
    }
    exit 0
}
