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
    variable stdcells  [file join ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

    # pterf_1 Tq(min) + sd3 + sd3 + sd1, Liberty at 1.5 fF: typ 0.35 + 0.39 + 0.36 + 0.14 = 1.24 ns over Th(max) 1.07 ns, slow 0.51 + 0.60 + 0.57 + 0.22 = 1.90 over 0.84 ns
    variable delays    {sg13g2_dlygate4sd3_1 sg13g2_dlygate4sd3_1 sg13g2_dlygate4sd1_1}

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
    if {[llength $words] != 1} {
        return -code error "usage: chain_flop.tcl CELL, where CELL is one of [join [dict keys $char::capture_edges] {, }]"
    }
    set cell [lindex $words 0]
    flop $cell
    return $cell
}

proc chain::environment {} {
    set settings [dict create]
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            return -code error "$name is not set"
        }
        dict set settings $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [dict get $settings $name]]} {
            return -code error "$name names no readable file: [dict get $settings $name]"
        }
    }
    if {![string is double -strict [dict get $settings SIGNOFF_VDD]]} {
        return -code error "SIGNOFF_VDD is not a number"
    }
    return $settings
}

proc chain::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Cells of one slice in signal order, each a flip-flop or a delay cell
proc chain::slice_cells {} {
    variable cell
    variable delays
    return [list $cell {*}$delays]
}

# Instances of slice index: the flip-flop from d<index> to q<index>, then
# its delay cells on to d<index+1>. ports holds the port list of each cell.
proc chain::slice {index ports} {
    variable cell
    variable delays
    set nets [dict create D d$index PC pc Q q$index Q_N qn$index VDD vdd VSS vss]
    set text [instance x$index $cell [dict get $ports $cell] $nets]\n
    set input q$index
    set j 0
    foreach delay $delays {
        incr j
        set output [expr {$j == [llength $delays] ? "d[expr {$index + 1}]" : "n${index}_$j"}]
        set nets [dict create A $input X $output VDD vdd VSS vss]
        append text [instance xdelay${index}_$j $delay [dict get $ports $delay] $nets] \n
        set input $output
    }
    return $text
}

proc chain::deck {length settings bits period} {
    variable cell
    variable cycles
    variable data_slew
    variable max_step
    variable tail
    variable stdcells
    set vdd [dict get $settings SIGNOFF_VDD]
    set library [file join [dict get $settings PDK_ROOT] $stdcells]
    set netlist [file normalize [dict get $settings SIGNOFF_NETLIST]]
    set netlist_text [read_text $netlist]
    set library_text [read_text $library]
    set ports [dict create]
    foreach member [slice_cells] {
        set definitions [expr {$member eq $cell ? $netlist_text : $library_text}]
        dict set ports $member [ports $definitions $member]
    }

    set text "* chain of $length $cell slices at [dict get $settings SIGNOFF_CORNER], PC period [format %.4g $period] ns\n"
    append text ".include [file normalize [dict get $settings SIGNOFF_HEADER]]\n"
    append text ".include $library\n"
    append text ".include $netlist\n"
    append text ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17\n\n"

    # supplies and sine power-clock
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    append text [pc_source $cell $vdd $period] \n

    # first data input, moved a quarter period before each capture edge
    set points [list 0 [expr {[lindex $bits 0] * $vdd}]]
    for {set c 1} {$c < [llength $bits]} {incr c} {
        set from [lindex $bits $c-1]
        set to [lindex $bits $c]
        if {$from != $to} {
            lappend points {*}[char::ramp_points [expr {$c * $period}] $data_slew \
                [expr {$from * $vdd}] [expr {$to * $vdd}]]
        }
    }
    append text "vd d1 0 [char::pwl $points]\n\n"

    # slices
    for {set s 1} {$s <= $length} {incr s} {
        append text [slice $s $ports]
    }

    set vectors {v(pc)}
    for {set s 1} {$s <= $length} {incr s} {
        lappend vectors v(d$s) v(q$s)
    }
    set stop [expr {$cycles * $period + $tail}]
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

# Shift errors, hold margins (ns) and clock-to-Q delays (ns) of one chain run
proc chain::analyse {path length bits vdd limits period} {
    variable cell
    variable cycles
    set waves [energy::read_wave $path]
    set times {}
    foreach time [energy::column $waves time] {
        lappend times [expr {$time * 1e9}]
    }
    set stop [expr {$cycles * $period}]
    if {[lindex $times end] < $stop} {
        return -code error "$path ends at [lindex $times end] ns, before $stop ns"
    }

    # capture edges at the PC midpoints of the cell's edge
    set launches [capture_edges $times [energy::column $waves v(pc)] $vdd $cell]
    set edge [edge_name $cell]
    if {[llength $launches] < $cycles} {
        return -code error "$path has [llength $launches] $edge PC edges for $cycles cycles"
    }
    if {abs([lindex $launches 0] - $period / 4.0) > 0.01} {
        return -code error "first $edge PC midpoint at [lindex $launches 0] ns, not [expr {$period / 4.0}] ns"
    }

    # Q three quarters of a period after each capture edge
    set samples {}
    for {set s 1} {$s <= $length} {incr s} {
        set q [energy::column $waves v(q$s)]
        set levels {}
        for {set c 0} {$c < $cycles} {incr c} {
            set at [expr {[lindex $launches $c] + 0.75 * $period}]
            lappend levels [level [value_at $times $q $at] $vdd]
        }
        lappend samples $levels
    }

    # hold margins at every D, clock-to-Q at every Q, up to the last sample
    set margins {}
    set tq {}
    for {set s 1} {$s <= $length} {incr s} {
        set edges [edges $times [energy::column $waves v(d$s)] $vdd $stop]
        lappend margins {*}[margins $edges $launches $limits]
        foreach {middle slew sense} [edges $times [energy::column $waves v(q$s)] $vdd $stop] {
            set launched [launch $launches $middle]
            if {$launched ne ""} {
                lappend tq [expr {$middle - $launched}]
            }
        }
    }
    return [dict create errors [shift_errors $bits $samples] \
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
        set limits [hold_limits $library $cell [dict get $spec pc_transition]]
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
