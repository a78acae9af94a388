#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# chain_flop.tcl           shift test of flip-flop slice chains
# ------------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char engine.tcl]
source [file join $root char libread.tcl]
source [file join $root bench energy.tcl]
source [file join $root bench chain.tcl]

namespace eval chain {
    variable cell      ""
    variable lengths   {2 8}
    variable cycles    14

    # Second stage of a slice, which captures on the other PC edge and so
    # holds the first stage's data for half a period
    variable partners  {pterf_1 nterf_1 nterf_1 pterf_1}

    # times in ns
    variable data_slew      0.1
    variable max_step       0.01

    # The run goes on past the last judged sample, so that an edge which
    # crosses 50% just before it also reaches 10 and 90%.
    variable tail           0.5
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc chain::arguments {words} {
    variable partners
    if {[llength $words] != 1} {
        return -code error "usage: chain_flop.tcl CELL, where CELL is one of [join [dict keys $partners] {, }]"
    }
    set cell [lindex $words 0]
    flop $cell
    if {![dict exists $partners $cell]} {
        return -code error "no two-phase slice of $cell, only of [join [dict keys $partners] {, }]"
    }
    return $cell
}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Cells of one slice in signal order
proc chain::slice_cells {} {
    variable cell
    variable partners
    return [list $cell [dict get $partners $cell]]
}

# Flip-flop stages of a chain, as {cell slice} pairs in signal order
proc chain::stages {length} {
    set found {}
    for {set s 1} {$s <= $length} {incr s} {
        foreach member [slice_cells] {
            lappend found [list $member $s]
        }
    }
    return $found
}

# Data input net of stage k (from 1): the chain's input d1, then the Q of
# the stage before
proc chain::data_net {k} {
    return [expr {$k == 1 ? "d1" : "q[expr {$k - 1}]"}]
}

# Instances of slice index, whose first stage is number 2 index - 1
proc chain::slice {index ports} {
    set text ""
    set k [expr {2 * $index - 1}]
    foreach member [slice_cells] {
        set nets [dict create D [data_net $k] PC pc Q q$k Q_N qn$k VDD vdd VSS vss]
        append text [instance x$k $member [dict get $ports $member] $nets] \n
        incr k
    }
    return $text
}

proc chain::deck {length settings bits period} {
    variable cell
    variable cycles
    variable data_slew
    variable max_step
    variable tail
    set vdd [dict get $settings SIGNOFF_VDD]
    set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    set netlist_text [read_text $netlist]
    set ports [dict create]
    foreach member [slice_cells] {
        dict set ports $member [ports $netlist_text $member]
    }

    set text "* chain of $length [join [slice_cells] +] slices at [dict get $settings SIGNOFF_CORNER], PC period [format %.4g $period] ns\n"
    append text ".include [file normalize [dict get $settings SIGNOFF_HEADER]]\n"
    append text ".include $netlist\n"
    append text ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17\n\n"

    # supplies and sine power-clock
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    append text [pc_source $cell $vdd $period] \n

    # first data input, moved a quarter period before each capture edge
    append text "vd d1 0 [char::pwl [bit_points $bits $period $vdd $data_slew]]\n\n"

    # slices
    for {set s 1} {$s <= $length} {incr s} {
        append text [slice $s $ports]
    }

    # Every latch starts at 0. Left alone, the operating point may put a
    # latch midway between its states, and at ss it resolves only after the
    # first capture edge.
    set levels {}
    for {set k 1} {$k <= 2 * $length} {incr k} {
        lappend levels "v(q$k)=0" "v(qn$k)=$vdd"
    }
    append text "\n.ic [join $levels]\n"

    set vectors {v(pc) v(d1)}
    for {set k 1} {$k <= 2 * $length} {incr k} {
        lappend vectors v(q$k)
    }
    set stop [expr {[last_sample $period] + $tail}]
    append text "\n.control\nset num_threads=1\n"
    append text [format "tran %gn %gn 0 %gn\n" [expr {$max_step / 2}] $stop $max_step]
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata chain.txt [join $vectors]\n"
    append text "let points = length(time)\n"
    append text "echo \"vires points \$&points\"\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

# First capturing PC midpoint of the stage at position (0 or 1) of a slice;
# the second stage captures half a period after the first
proc chain::first_capture {position period} {
    return [expr {$period * (0.25 + 0.5 * $position)}]
}

# Time of the last judged sample, on the second stage of each slice
proc chain::last_sample {period} {
    variable cycles
    return [expr {[first_capture 1 $period] + ($cycles - 0.25) * $period}]
}

# Shift errors, hold margins (ns) and clock-to-Q delays (ns) of one chain
# run. limits holds the hold limits of each cell of the slice.
proc chain::analyse {path length bits vdd limits period} {
    variable cycles
    set waves [energy::read_wave $path]
    set times {}
    foreach time [energy::column $waves time] {
        lappend times [expr {$time * 1e9}]
    }
    set stop [last_sample $period]
    if {[lindex $times end] < $stop} {
        return -code error "$path ends at [lindex $times end] ns, before $stop ns"
    }

    # capture edges of each cell at the PC midpoints of its own edge
    set pc [energy::column $waves v(pc)]
    set captures [dict create]
    set position 0
    foreach member [slice_cells] {
        set launches [capture_edges $times $pc $vdd $member]
        set edge [edge_name $member]
        set first [first_capture $position $period]
        if {[llength $launches] < $cycles} {
            return -code error "$path has [llength $launches] $edge PC edges for $cycles cycles"
        }
        if {abs([lindex $launches 0] - $first) > 0.01} {
            return -code error "first $edge PC midpoint at [lindex $launches 0] ns, not $first ns"
        }
        dict set captures $member $launches
        incr position
    }

    # Q of every stage three quarters of a period after each of its capture
    # edges, hold margins at its D and clock-to-Q at its Q from its first
    # capture edge to its last sample
    set lags {}
    set samples {}
    set margins {}
    set tq {}
    set k 0
    foreach stage [stages $length] {
        lassign $stage member slice
        incr k
        set launches [dict get $captures $member]
        set q [energy::column $waves v(q$k)]
        set levels {}
        for {set c 0} {$c < $cycles} {incr c} {
            set at [expr {[lindex $launches $c] + 0.75 * $period}]
            lappend levels [level [value_at $times $q $at] $vdd]
        }
        lappend lags $slice
        lappend samples $levels

        set from [lindex $launches 0]
        set until [expr {[lindex $launches $cycles-1] + 0.75 * $period}]
        set edges [edges $times [energy::column $waves v([data_net $k])] $vdd $until $from]
        lappend margins {*}[margins $edges $launches [dict get $limits $member]]
        foreach {middle slew sense} [edges $times $q $vdd $until $from] {
            set launched [launch $launches $middle]
            if {$launched ne ""} {
                lappend tq [expr {$middle - $launched}]
            }
        }
    }
    return [dict create errors [shift_errors $bits $lags $samples] \
        margin [least $margins] tq_min [least $tq] tq_max [tcl::mathfunc::max {*}$tq]]
}

proc chain::simulate {frequency length settings bits limits} {
    variable frequencies
    variable results
    set period [dict get $frequencies $frequency period]
    set name chain_$length[dict get $frequencies $frequency suffix]
    set path [file join $char::rundir $name chain.txt]

    # A waveform left by an earlier run in the same folder would pass for
    # this one's, so it goes first.
    file delete $path
    char::run $name [deck $length $settings $bits $period] {points}
    dict set results $frequency $length \
        [analyse $path $length $bits [dict get $settings SIGNOFF_VDD] $limits $period]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc chain::main {words} {
    variable cell
    variable lengths
    variable cycles
    variable frequencies
    variable results
    set cell [arguments $words]
    set settings [environment]
    set corner [dict get $settings SIGNOFF_CORNER]
    set folder [expr {[info exists ::env(CHAIN_LIBERTY)] ? $::env(CHAIN_LIBERTY) : [file join $::root lib]}]
    set library [libread::read_corner [file join $folder vires_$corner.lib] $corner]
    set bits [pattern $cycles]

    # both chains at both frequencies, four runs at a time
    set char::rundir [file normalize [dict get $settings SIGNOFF_DIR]]
    set char::workers 4
    set results [dict create]
    set tasks {}
    dict for {frequency spec} $frequencies {
        set limits [dict create]
        foreach member [slice_cells] {
            dict set limits $member [hold_limits $library $member [dict get $spec pc_transition]]
        }
        foreach length $lengths {
            lappend tasks [list chain::simulate $frequency $length $settings $bits $limits]
        }
    }
    char::run_all $tasks

    # figures of each chain and frequency; the hold margin over every run
    set all_margins {}
    dict for {frequency spec} $frequencies {
        set suffix [dict get $spec suffix]
        set errors 0
        set tq_min {}
        set tq_max {}
        foreach length $lengths {
            set result [dict get $results $frequency $length]
            puts "shift_errors_$length$suffix = [dict get $result errors]"
            puts "hold_margin_ps_$length$suffix = [figure_text [expr {[dict get $result margin] * 1000}]]"
            incr errors [dict get $result errors]
            lappend all_margins [dict get $result margin]
            lappend tq_min [dict get $result tq_min]
            lappend tq_max [dict get $result tq_max]
        }
        puts "tq_min_ps$suffix = [figure_text [expr {[least $tq_min] * 1000}]]"
        puts "tq_max_ps$suffix = [figure_text [expr {[tcl::mathfunc::max {*}$tq_max] * 1000}]]"
        puts "shift_errors$suffix = $errors"
    }
    puts "hold_margin_ps = [figure_text [expr {[least $all_margins] * 1000}]]"
}

if {[catch {chain::main $argv} message]} {
    puts stderr "chain_flop: $message"
    exit 1
}
exit 0
