# ------------------------------------------------------------------------------
# flipflop.tcl             measurements of an edge-triggered TERF cell
# ------------------------------------------------------------------------------

namespace eval char {
    # Table indexes, ns and pF. The constraint tables hold 300 MHz (PC
    # transition 0.984 ns), the slowest PC at which chains must shift, as a
    # point of its own: near zero, setup bends too much between 333 and
    # 200 MHz for an interpolated figure to land within 2 ps.
    variable pc_transitions {0.30 0.590 0.886 1.476 2.0}
    variable loads          {0.001 0.005 0.015 0.030 0.060}
    variable data_slews     {0.02 0.2 1.0}
    variable constraint_pc  {0.590 0.886 0.984 1.476}

    # PC edge on which each TERF cell captures
    variable capture_edges {pterf_1 rising nterf_1 falling pterfr_1 rising pterf_2 rising}

    # Inner nodes that hold the stored value and its complement, for a cell
    # whose outputs are buffered, so that a preset reaches the latch
    variable latch_nodes {pterf_2 {latch latch_n}}

    # Data inputs beside D of each cell that has them, and the level at
    # which each leaves the stored value to D. A trial of one of them holds
    # D at 1, so that it decides the stored value alone.
    variable side_inputs {pterfr_1 {RESET_B 1}}

    # cell description, set by char::cell
    variable cell    ""
    variable edge    rising
    variable ports   {}
    variable data    D
    variable clock   PC
    variable outputs {Q Q_N}
    variable figures
}

# Reads the port order from the netlist's .subckt line.
proc char::cell {name} {
    variable cell
    variable ports
    variable netlist
    variable edge
    variable capture_edges
    if {![dict exists $capture_edges $name]} {
        return -code error "$name is not a TERF cell of the characteriser"
    }
    variable settled
    variable settling
    set cell $name
    set edge [dict get $capture_edges $name]
    set settled [dict create]
    array unset settling
    if {![file readable $netlist]} {
        return -code error "no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\.subckt\[ \t\]+$name\[ \t\]+(.*)\$" $text -> portlist]} {
        return -code error "$netlist has no .subckt $name"
    }
    set ports [string trim $portlist]
    foreach needed [list {*}[data_inputs] PC Q Q_N VDD VSS] {
        if {$needed ni $ports} {
            return -code error "$netlist: $name has no port $needed"
        }
    }
}

# D and the side inputs of a cell, or of the current one
proc char::data_inputs {{name ""}} {
    variable cell
    variable side_inputs
    if {$name eq ""} {
        set name $cell
    }
    set inputs D
    if {[dict exists $side_inputs $name]} {
        lappend inputs {*}[dict keys [dict get $side_inputs $name]]
    }
    return $inputs
}

# Constant sources of every data input but varied: a side input at the
# level that leaves D in control, and D at d_level while a side input is
# varied
proc char::held {varied {d_level 1}} {
    variable cell
    variable side_inputs
    if {$varied ni [data_inputs]} {
        return -code error "$cell has no data input $varied"
    }
    set text ""
    foreach pin [data_inputs] {
        if {$pin eq $varied} {
            continue
        }
        if {$pin eq "D"} {
            set value $d_level
        } else {
            set value [dict get $side_inputs $cell $pin]
        }
        append text "[source_name $pin] [string tolower $pin] 0 [level $value]\n"
    }
    return $text
}

# Voltage source of an input pin, vd for D as the decks have always named it
proc char::source_name {pin} {
    return [expr {$pin eq "D" ? "vd" : "v[string tolower $pin]"}]
}

proc char::vdd {} {
    variable corners
    variable corner
    return [dict get $corners $corner vdd]
}

# Instance, supplies, held inputs and output loads; PC and the varied input
# are added by the caller.
proc char::circuit {loads {varied D} {d_level 1}} {
    variable cell
    variable ports
    set vdd [vdd]
    set text "xdut [string tolower $ports] $cell\n"
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    append text [held $varied $d_level]
    foreach {pin load} $loads {
        append text "cload_[string tolower $pin] [string tolower $pin] 0 [format %gp $load]\n"
    }
    return $text
}

# One full sine cycle from start, as PWL points after (start, 0).
proc char::cycle_points {start transition} {
    set vdd [vdd]
    set half [expr {[period $transition] / 2.0}]
    set points [edge_points $start $transition $vdd 1]
    lappend points {*}[lrange [edge_points [expr {$start + $half}] $transition $vdd 0] 2 end]
    return $points
}

# PC source from points drawn for a rising-edge cell. A falling-edge cell
# gets the mirror image, VDD less each level, so that every edge, gap and
# data change keeps its place and only the sense of PC turns over.
proc char::pc_source {points} {
    variable edge
    if {$edge eq "falling"} {
        set vdd [vdd]
        set mirrored {}
        foreach {time volts} $points {
            lappend mirrored $time [expr {$vdd - $volts}]
        }
        set points $mirrored
    }
    return "vpc pc 0 [pwl $points]\n"
}

# PC level, 0 or 1, at which the cell holds its state
proc char::holding_level {} {
    variable edge
    return [expr {$edge eq "falling"}]
}

proc char::level {value} {
    return [expr {$value ? [vdd] : 0}]
}

# ------------------------------------------------------------------------------
# Delay, slew and event energy
# ------------------------------------------------------------------------------

# Initial conditions (or node sets) that store value: Q and Q_N, and the
# latch behind them
proc char::preset {value {command .ic}} {
    variable cell
    variable latch_nodes
    set levels [list [level $value] [level [expr {!$value}]]]
    set text "$command v(q)=[lindex $levels 0] v(q_n)=[lindex $levels 1]"
    if {[dict exists $latch_nodes $cell]} {
        foreach node [dict get $latch_nodes $cell] level $levels {
            append text " v(xdut.$node)=$level"
        }
    }
    return $text\n
}

namespace eval char {
    # Largest time step under a running sine (ns). ngspice's sine source
    # sets no break points, and at the PC transition's fortieth a 0.22 ns
    # fall of Q at the 2.0 ns transition read 7% long.
    variable sine_step 0.01

    # 10 to 90% ramp of D under a running sine (ns), as a TERF output's
    variable running_slew 0.25
}

# PC that runs as a sine from start (ns), held at the trough before it, from
# ngspice's sine source; a falling-edge cell gets the mirror image, held at
# the peak. A PWL drawn through the driver waveform's 21 levels put
# nterf_1's rising outputs at its largest load at the 0.30 ns transition
# 3 to 5% slow, at the turn of PC.
proc char::sine_source {start transition} {
    variable edge
    set vdd [vdd]
    set phase [expr {$edge eq "falling" ? 90 : -90}]
    return [format "vpc pc 0 sin(%.6g %.6g %.9g %.6gn 0 %d)\n" [expr {$vdd / 2}] [expr {$vdd / 2}] \
        [expr {1e9 / [period $transition]}] $start $phase]
}

# Time step of a deck under a running sine (ns)
proc char::sine_control {transition stop measures} {
    variable sine_step
    return [control [expr {min($transition / 40.0, $sine_step)}] $stop $measures]
}

# Delay and slew: one capture of new_value under a running sine, the PC
# that the cells run on, mirrored for a falling-edge cell. One cycle that
# holds the old value, which .ic sets, comes first. D changes a quarter
# period before the capturing midpoint, at the trough before the edge, and
# stays; PC runs on, so that an output which completes after PC turns round
# is measured as the cell runs, over as many cycles as it takes. Returns
# delay and slew of both outputs (ns).
proc char::capture {name transition load_q load_qn new_value} {
    variable running_slew
    set old [expr {!$new_value}]
    set period [period $transition]
    set start 0.2
    set edge [expr {$start + $period}]
    set middle [expr {$edge + [sine_time $transition 0.5]}]
    set settle [expr {3.0 + 300.0 * max($load_q, $load_qn)}]
    set stop [expr {$middle + $settle}]

    set d [list 0 [level $old]]
    lappend d {*}[ramp_points $edge $running_slew [level $old] [level $new_value]]

    set text [header "$name capture under a running sine"]
    append text [circuit [list Q $load_q Q_N $load_qn]]
    append text "[sine_source $start $transition]vd d 0 [pwl $d]\n"
    append text [preset $old]
    append text [sine_control $transition $stop [output_measures $new_value [expr {$edge - $running_slew / 0.8 / 2}]]]

    set figures [run $name $text {t50_q t10_q t90_q t50_q_n t10_q_n t90_q_n}]
    set result [dict create]
    foreach pin {q q_n} {
        dict set result delay_$pin [expr {[dict get $figures t50_$pin] * 1e9 - $middle}]
        dict set result slew_$pin [expr {abs([dict get $figures t90_$pin] - [dict get $figures t10_$pin]) * 1e9}]
    }
    return $result
}

# 50, 10 and 90% crossings of both outputs after from (ns), in the sense of
# a new value of Q
proc char::output_measures {new_value from} {
    set vdd [vdd]
    set measures {}
    set from [format %.6gn $from]
    foreach {pin sense} [list q [expr {$new_value ? "rise" : "fall"}] q_n [expr {$new_value ? "fall" : "rise"}]] {
        foreach {name share} {t50 0.5 t10 0.1 t90 0.9} {
            lappend measures "${name}_$pin when v($pin)=[expr {$share * $vdd}] $sense=1 from=$from"
        }
    }
    return $measures
}

# Event energy: the VDD energy (pJ) of one capture of new_value over its
# window (ns), on a rising half sine after which PC stays high, mirrored for
# a falling-edge cell, so that no later cycle of PC adds to the event. D
# changes 2.2 ns before the edge, as in use between edges: the sense node
# whose pull-down (pull-up in nterf_1) turns off is coupled past its rail
# and starts the edge from there. The old value is set by .ic.
proc char::event_energy {name transition load_q load_qn new_value} {
    set vdd [vdd]
    set old [expr {!$new_value}]
    set period [period $transition]
    set change 0.5
    set edge [expr {$change + 2.2}]
    set settle [expr {1.5 + 150.0 * max($load_q, $load_qn)}]
    set stop [expr {$edge + $period / 2 + $settle}]

    set pc [list 0 0]
    lappend pc {*}[edge_points $edge $transition $vdd 1]
    set d [list 0 [level $old]]
    lappend d {*}[ramp_points $change 0.05 [level $old] [level $new_value]]

    set text [header "$name event energy"]
    append text [circuit [list Q $load_q Q_N $load_qn]]
    append text "[pc_source $pc]vd d 0 [pwl $d]\n"
    append text [preset $old]
    set measures [output_measures $new_value $edge]
    lappend measures "charge integ i(vvdd) from=[format %.6gn $edge] to=[format %.6gn $stop]"
    append text [control [expr {$transition / 40.0}] $stop $measures]

    set figures [run $name $text {t50_q t50_q_n charge}]
    return [dict create energy [expr {-[dict get $figures charge] * $vdd * 1e12}] window [expr {$stop - $edge}]]
}

# ------------------------------------------------------------------------------
# Setup and hold trials
# ------------------------------------------------------------------------------

# Each trial ends in the measured cycle, after one or two cycles that set the
# sense nodes up. A flat gap after each (low, or high for a falling-edge
# cell) leaves room for the slowest data ramp. offset is the 50% time of the data change after the measured edge's
# midpoint, negative for a setup trial. history says what D did before:
#
#   setup changed   D new, stored; D old in the gap, stored; D new at offset
#   setup constant  D old from the start, stored; D new at offset
#   hold  changed   D old from the start, stored; D new in the gap; D old at offset
#   hold  constant  D new from the start, stored; D old at offset
#
# The sense node that swung last rests near the threshold of its device on
# PC in the gap, so the two histories start the measured edge from different
# levels.
proc char::trial {name mode data_slew transition new_value offset {history changed} {pin D}} {
    set vdd [vdd]
    set old [expr {!$new_value}]
    set period [period $transition]
    set start 0.2
    set gap [expr {1.0 / 0.8 + 0.6}]
    set lead [expr {$mode eq "setup" && $history eq "changed" ? 2 : 1}]
    set edge [expr {$start + $lead * ($period + $gap)}]
    set middle [expr {$edge + [sine_time $transition 0.5]}]
    set stop [expr {$edge + $period + 2.0}]

    set pc [list 0 0]
    for {set cycle 0} {$cycle < $lead} {incr cycle} {
        lappend pc {*}[cycle_points [expr {$start + $cycle * ($period + $gap)}] $transition]
    }
    lappend pc {*}[cycle_points $edge $transition]

    # D before the measured edge, then the change under test
    set gaps [lmap cycle [lrange {0 1} 0 $lead-1] {expr {$start + $cycle * ($period + $gap) + $period + $gap / 2}}]
    set at [expr {$middle + $offset}]
    set first [expr {($mode eq "setup") == ($history eq "changed") ? $new_value : $old}]

    # a search that runs away must not move the change out of the deck
    set half [expr {$data_slew / 0.8 / 2}]
    set earliest [expr {$history eq "changed" ? [lindex $gaps 0] + 0.02 / 0.8 / 2 : 0.0}]
    if {$at - $half <= $earliest || $at + $half >= $stop - 0.05} {
        return -code error "offset $offset ns puts the change of $pin outside its deck"
    }
    set d [list 0 [level $first]]
    switch -- "$mode $history" {
        "setup changed" {
            lappend d {*}[ramp_points [lindex $gaps 0] 0.02 [level $new_value] [level $old]]
            lappend d {*}[ramp_points $at $data_slew [level $old] [level $new_value]]
        }
        "setup constant" {
            lappend d {*}[ramp_points $at $data_slew [level $old] [level $new_value]]
        }
        "hold changed" {
            lappend d {*}[ramp_points [lindex $gaps 0] 0.02 [level $old] [level $new_value]]
            lappend d {*}[ramp_points $at $data_slew [level $new_value] [level $old]]
        }
        "hold constant" {
            lappend d {*}[ramp_points $at $data_slew [level $new_value] [level $old]]
        }
        default {
            return -code error "unknown trial $mode $history"
        }
    }

    set text [header "$name $mode $history $pin"]
    append text [circuit {Q 0.001 Q_N 0.001} $pin]
    append text "[pc_source $pc][source_name $pin] [string tolower $pin] 0 [pwl $d]\n"

    # settling is taken at 95% so that the 90% limit on the later excursion
    # is not met by interpolation at the settling point itself
    set sense [expr {$new_value ? "rise" : "fall"}]
    set back  [expr {$new_value ? "fall" : "rise"}]
    set target [expr {$new_value ? 0.95 * $vdd : 0.05 * $vdd}]
    set from [format %.6gn [expr {$edge - 0.25 * $period}]]
    set to [format %.6gn [expr {$stop - 0.05}]]
    set extreme [expr {$new_value ? "min" : "max"}]
    set measures [list \
        "tq when v(q)=[expr {$vdd / 2}] $sense=1 from=$from" \
        "tback when v(q)=[expr {$vdd / 2}] $back=1 from=$from" \
        "tsettle when v(q)=$target $sense=1 from=$from" \
        "qspan $extreme v(q) from=$from to=$to" \
        "qend find v(q) at=$to"]
    append text [control [expr {$transition / 40.0}] $stop $measures]

    # excursion of Q once it has settled, measured from the settling time
    set excursion "meas tran qworst $extreme v(q) from=\$&tsettle to=$to\n"
    set text [string map [list "echo \"vires tq" "${excursion}echo \"vires qworst \$&qworst\"\necho \"vires tq"] $text]

    set figures [run $name $text {qend qspan}]
    set result [dict create qend [dict get $figures qend] tq "" worst "" back 0]
    if {[dict exists $figures tq]} {
        dict set result tq [expr {[dict get $figures tq] * 1e9 - $middle}]
    }

    # Q that already held the new value must hold it through the whole
    # measured cycle; Q that changes is judged once it has settled
    if {$mode eq "hold" && $history eq "constant"} {
        dict set result worst [dict get $figures qspan]
    } elseif {[dict exists $figures tsettle] && [dict exists $figures qworst]} {
        dict set result worst [dict get $figures qworst]
    }
    if {[dict exists $figures tback]} {
        dict set result back 1
    }
    return $result
}

# Q ended on the new value and stayed within 10% of its rail once there.
proc char::stored {result new_value} {
    set vdd [vdd]
    set worst [dict get $result worst]
    if {$worst eq "" || [dict get $result back]} {
        return 0
    }
    set qend [dict get $result qend]
    if {$new_value} {
        return [expr {$qend >= 0.9 * $vdd && $worst >= 0.9 * $vdd}]
    }
    return [expr {$qend <= 0.1 * $vdd && $worst <= 0.1 * $vdd}]
}

# ------------------------------------------------------------------------------
# Setup and hold searches
# ------------------------------------------------------------------------------

namespace eval char {
    variable trial_count 0

    # settled Tq of each pin, PC transition, value and history, ns, and the
    # tasks waiting for a reference run under way
    variable settled [dict create]
    variable settling

    # the history searched first, and the one then tried at its result. The
    # one that was mostly worse in the first tables goes first, so that the
    # second is mostly met at once.
    variable histories {
        setup {constant changed}
        hold  {changed constant}
    }

    # resolution of every setup and hold search, ns
    variable resolution 0.002
}

proc char::trial_name {mode} {
    variable trial_count
    incr trial_count
    return [format "%s_%04d" $mode $trial_count]
}

# Setup passes when the right value is stored with Tq at most 10% above the
# settled Tq in the same history: that of a change a quarter period before
# the edge on the fastest data ramp, which has ended long before the edge
# at every slew and PC of the tables. One run serves every slew.
proc char::setup_check {data_slew transition new_value history {pin D}} {
    set limit [expr {1.1 * [settled_tq $transition $new_value $history $pin]}]
    return [list apply {{data_slew transition new_value limit history pin offset} {
        set result [char::trial [char::trial_name setup] setup $data_slew $transition $new_value $offset $history $pin]
        set tq [dict get $result tq]
        expr {[char::stored $result $new_value] && $tq ne "" && $tq <= $limit}
    }} $data_slew $transition $new_value $limit $history $pin]
}

proc char::settled_tq {transition new_value history pin} {
    variable settled
    variable settling
    variable data_slews
    set key [list $pin $transition $new_value $history]

    # a task that asks while another runs the reference waits for it
    while {[info exists settling($key)]} {
        lappend settling($key) [info coroutine]
        yield
    }
    if {![dict exists $settled $key]} {
        set settling($key) {}
        try {
            set slew [lindex $data_slews 0]
            set offset [expr {-0.25 * [period $transition]}]
            set early [trial [trial_name setup] setup $slew $transition $new_value $offset $history $pin]
            if {![stored $early $new_value] || [dict get $early tq] eq ""} {
                return -code error "setup reference run of $pin ($history) at PC $transition stored nothing"
            }
            dict set settled $key [dict get $early tq]
        } finally {
            set waiters $settling($key)
            unset settling($key)
            foreach waiter $waiters {
                after 0 [list $waiter]
            }
        }
    }
    return [dict get $settled $key]
}

proc char::hold_check {data_slew transition new_value history {pin D}} {
    return [list apply {{data_slew transition new_value history pin offset} {
        set result [char::trial [char::trial_name hold] hold $data_slew $transition $new_value $offset $history $pin]
        char::stored $result $new_value
    }} $data_slew $transition $new_value $history $pin]
}

# Search of one grid point from a seed in offset space: the first history
# gallops from the seed in moves of a quarter of the seed's expected error,
# and, when second is set, the second is tried at that result and, where it
# fails there, searched onwards step by step, since the histories differ by
# a few ps. step is the direction in which a trial gets easier. Returns the
# first history's offset and the worse one.
proc char::point_search {mode data_slew transition new_value seed step error second {pin D}} {
    variable histories
    variable resolution
    set first [lindex [dict get $histories $mode] 0]
    set check [${mode}_check $data_slew $transition $new_value $first $pin]
    set move [expr {max(1, round($error / (4 * $resolution)))}]
    set result [gallop $check $seed $step $resolution $move]
    if {!$second} {
        return [list $result $result]
    }
    return [list $result [second_search $mode $data_slew $transition $new_value $result $step $pin]]
}

# The worse of the two histories at one point
proc char::worse_history {mode data_slew transition new_value seed step {error 0.04}} {
    return [lindex [point_search $mode $data_slew $transition $new_value $seed $step $error 1] 1]
}

# ------------------------------------------------------------------------------
# Constraint tables
# ------------------------------------------------------------------------------

namespace eval char {
    # Points of a table as {slew index, PC index}, searched in waves whose
    # points run side by side. The tables are close to a sum of a slew term
    # and a PC term, so a point inside is seeded from its row and column
    # heads and needs only a narrow bracket.
    variable waves {
        {{0 0}}
        {{0 1} {1 0}}
        {{0 2} {2 0} {1 1}}
        {{0 3} {1 2} {2 1} {2 2}}
        {{1 3} {2 3}}
    }

    # Expected error of each kind of seed, ns: the first point from a
    # straight line in the PC period, the next ones from a step of it, a far
    # slew from half the slope of the near one, the others from their
    # neighbours. The first move of a search is a quarter of it.
    variable seed_errors {first 0.04 step 0.02 slew 0.03 near 0.003 inside 0.003}

    # A side input's table takes the shape of D's table of the same mode
    # and value along each row, which follows the PC term within 1 ps. The
    # slew term is the input's own, because the input's own threshold sets
    # it, so the column heads are searched as in any table.
    variable shaped_waves {
        {{0 0}}
        {{1 0} {0 1} {0 2} {0 3}}
        {{2 0} {1 1} {1 2} {1 3}}
        {{2 1} {2 2} {2 3}}
    }
    variable shaped_error 0.002

    # A table that the committed Liberty already holds is searched from its
    # committed figures, the first point alone and then the others moved as
    # far as the first one moved, so that a shift of the whole table is paid
    # once. A new cell takes
    # the tables of a cell of the same core as a shape, column heads and
    # all, for the pins that it has.
    variable prior       {}
    variable prior_error 0.002
    variable kin         {}
    variable kin_error   0.01
    variable seed_cells  {pterfr_1 pterf_1 pterf_2 pterf_1}
}

# Seed and half width, in offset space, of point {i j} of a table shaped
# like another along its rows, whose first-history offsets are shape
proc char::shaped_seed {mode i j found shape {heads 0}} {
    variable seed_errors
    variable shaped_error
    variable kin_error
    if {$heads && $j == 0} {
        return [list [dict get $shape "$i 0"] $kin_error]
    }
    if {$i == 0 && $j == 0} {
        return [list [dict get $shape "0 0"] [dict get $seed_errors first]]
    }
    if {$j == 0} {
        return [point_seed $mode $i $j $found]
    }
    set offset [expr {[dict get $found "$i 0"] + [dict get $shape "$i $j"] - [dict get $shape "$i 0"]}]
    return [list $offset $shaped_error]
}

# Seed and half width, in offset space, of point {i j} from the first
# history's offsets found so far (found maps "i j" to an offset)
proc char::point_seed {mode i j found} {
    variable data_slews
    variable constraint_pc
    variable seed_errors
    set slews $data_slews
    set pcs [lmap transition $constraint_pc {period $transition}]
    set fit [expr {$mode eq "setup" ? 0.03 : 0.45}]
    set drift -0.2
    if {$i == 0 && $j == 0} {
        set offset [expr {$mode eq "setup" ? 0.03 * [lindex $pcs 0] : 0.45 * [lindex $pcs 0] - 0.31}]
        return [list $offset [dict get $seed_errors first]]
    }
    if {$i == 0 && $j == 1} {
        set offset [expr {[dict get $found "0 0"] + $fit * ([lindex $pcs 1] - [lindex $pcs 0])}]
        return [list $offset [dict get $seed_errors step]]
    }
    if {$i == 1 && $j == 0} {
        set offset [expr {[dict get $found "0 0"] + $drift * ([lindex $slews 1] - [lindex $slews 0])}]
        return [list $offset [dict get $seed_errors step]]
    }
    if {$i == 2 && $j == 0} {
        set slope [expr {([dict get $found "1 0"] - [dict get $found "0 0"]) / ([lindex $slews 1] - [lindex $slews 0])}]
        set offset [expr {[dict get $found "1 0"] + 0.5 * $slope * ([lindex $slews 2] - [lindex $slews 1])}]
        return [list $offset [dict get $seed_errors slew]]
    }
    if {$i == 0} {
        # along the first row, a line or a parabola through the points before
        set xs [lrange $pcs 0 [expr {$j - 1}]]
        set ys {}
        for {set k 0} {$k < $j} {incr k} {
            lappend ys [dict get $found "0 $k"]
        }
        return [list [extrapolate $xs $ys [lindex $pcs $j]] [dict get $seed_errors near]]
    }
    set offset [expr {[dict get $found "$i 0"] + [dict get $found "0 $j"] - [dict get $found "0 0"]}]
    return [list $offset [dict get $seed_errors inside]]
}

# Lagrange polynomial through every point, at x
proc char::extrapolate {xs ys x} {
    set sum 0.0
    foreach xk $xs yk $ys {
        set term $yk
        foreach xm $xs {
            if {$xm != $xk} {
                set term [expr {$term * ($x - $xm) / ($xk - $xm)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Searches one setup or hold table of pin in waves, from its committed
# figures where the Liberty holds them, else from the shape of another table
# where one is given, and returns a dict of the table (slew to PC transition
# to figure, ns, setup positive before the edge) and the first history's
# offsets, which can shape another table. The second history is tried at
# every point, because it can be worse at an inner point alone (nterf_1 at
# ss, 200 ps ramp, 333 MHz, setup of D rising, by 1 ps). Must run inside a
# task.
proc char::constraint_table {mode new_value {pin D} {shape {}}} {
    variable waves
    variable shaped_waves
    variable data_slews
    variable constraint_pc
    variable prior
    variable prior_error
    variable kin
    set step [expr {$mode eq "setup" ? -1 : 1}]
    set found [dict create]
    set worse [dict create]

    set seeded [dict exists $prior $pin $mode $new_value]
    set heads [expr {!$seeded && [dict exists $kin $pin $mode $new_value]}]
    if {$heads} {
        set shape [dict create]
        foreach i {0 1 2} slew $data_slews {
            foreach j {0 1 2 3} transition $constraint_pc {
                set figure [dict get $kin $pin $mode $new_value $slew $transition]
                dict set shape "$i $j" [expr {$mode eq "setup" ? -$figure : $figure}]
            }
        }
    }
    if {$seeded} {
        set all {}
        foreach i {0 1 2} {
            foreach j {0 1 2 3} {
                lappend all [list $i $j]
            }
        }
        set plan [list [lrange $all 0 0] [lrange $all 1 end]]
    } elseif {[dict size $shape]} {
        set plan $shaped_waves
    } else {
        set plan $waves
    }

    foreach wave $plan {
        set scripts {}
        foreach point $wave {
            lassign $point i j
            set slew [lindex $data_slews $i]
            set transition [lindex $constraint_pc $j]
            if {$seeded} {
                set seed [prior_offset $mode $pin $new_value $slew $transition]
                if {[dict exists $found "0 0"]} {
                    set head [prior_offset $mode $pin $new_value [lindex $data_slews 0] [lindex $constraint_pc 0]]
                    set seed [expr {$seed + [dict get $found "0 0"] - $head}]
                }
                set error $prior_error
            } elseif {[dict size $shape]} {
                lassign [shaped_seed $mode $i $j $found $shape $heads] seed error
            } else {
                lassign [point_seed $mode $i $j $found] seed error
            }
            lappend scripts [list char::point_search $mode $slew $transition $new_value $seed $step $error 1 $pin]
        }
        foreach point $wave pair [together $scripts] {
            lassign $pair first_offset worse_offset
            dict set found [join $point] $first_offset
            dict set worse [join $point] $worse_offset
        }
    }

    set table [dict create]
    dict for {key offset} $worse {
        lassign $key i j
        set value [expr {$mode eq "setup" ? -$offset : $offset}]
        dict set table [lindex $data_slews $i] [lindex $constraint_pc $j] $value
    }
    return [dict create table $table found $found]
}

# Offset of a committed figure
proc char::prior_offset {mode pin new_value slew transition} {
    variable prior
    set figure [dict get $prior $pin $mode $new_value $slew $transition]
    return [expr {$mode eq "setup" ? -$figure : $figure}]
}

# Committed setup and hold tables of cell, or of the cell that seeds it,
# as the cell read and its tables, pin to mode to value to slew to PC
# transition to figure. A Liberty that holds neither cell gives none; a
# table on other indexes is not taken. Set char::cell first.
proc char::prior_tables {library cell} {
    variable seed_cells
    variable data_slews
    variable constraint_pc
    variable edge
    set source $cell
    if {![llength [libread::children $library cell $cell]]} {
        if {![dict exists $seed_cells $cell]} {
            return [list "" {}]
        }
        set source [dict get $seed_cells $cell]
        if {![llength [libread::children $library cell $source]]} {
            return [list "" {}]
        }
    }
    set source_group [libread::one $library cell $source]

    set prior [dict create]
    foreach pin [data_inputs] {
        if {![llength [libread::children $source_group pin $pin]]} {
            continue
        }
        foreach mode {setup hold} {
            set timing [libread::timing $library $source $pin PC ${mode}_$edge]
            set pairs [expr {$mode eq "setup" ? {rise_constraint 1 fall_constraint 0} : {rise_constraint 0 fall_constraint 1}}]
            foreach {group new} $pairs {
                lassign [libread::grid $timing $group] slews transitions values
                if {![same_points $slews $data_slews] || ![same_points $transitions $constraint_pc]} {
                    continue
                }
                foreach slew $data_slews row $values {
                    foreach transition $constraint_pc figure $row {
                        dict set prior $pin $mode $new $slew $transition $figure
                    }
                }
            }
        }
    }
    return [list $source $prior]
}

proc char::same_points {found wanted} {
    if {[llength $found] != [llength $wanted]} {
        return 0
    }
    foreach a $found b $wanted {
        if {abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}

# The second history at a point whose first history gave offset
proc char::second_search {mode data_slew transition new_value offset step {pin D}} {
    variable histories
    variable resolution
    set other [lindex [dict get $histories $mode] 1]
    set check [${mode}_check $data_slew $transition $new_value $other $pin]
    if {[{*}$check $offset]} {
        return $offset
    }
    return [gallop $check $offset $step $resolution 1 0]
}

# Setup time in ns (D before the edge's midpoint is positive)
proc char::setup_time {data_slew transition new_value seed} {
    return [expr {-[worse_history setup $data_slew $transition $new_value [expr {-$seed}] -1]}]
}

# ------------------------------------------------------------------------------
# Pin capacitance, leakage and input energy
# ------------------------------------------------------------------------------

# Larger of the charges that a rising and a falling ramp draw, over the swing
# (pF), and the VDD energy of each ramp (pJ).
proc char::pin_charge {name pin state} {
    variable side_inputs
    variable cell
    set vdd [vdd]
    set lower [string tolower $pin]
    set text [header "$name charge"]
    set transition 0.886

    # PC stays low while D ramps; PC ramps with D held at state. A side
    # input ramps from the level that leaves D in control and back, with D
    # held at state.
    if {$pin eq "PC"} {
        append text [circuit {Q 0.001 Q_N 0.001}]
    } elseif {$pin eq "D"} {
        append text [circuit {Q 0.001 Q_N 0.001}]
    } elseif {$pin in [data_inputs]} {
        append text [circuit {Q 0.001 Q_N 0.001} $pin $state]
    } else {
        return -code error "$cell has no input $pin"
    }
    if {$pin ne "PC"} {
        set start [expr {$pin eq "D" ? $state : [dict get $side_inputs $cell $pin]}]
        set pc [list 0 0]
        lappend pc {*}[cycle_points 0.2 $transition]
        set d [list 0 [level $start] 4.0 [level $start] 4.1 [level [expr {!$start}]] 7.0 [level [expr {!$start}]] 7.1 [level $start]]
        set windows {3.9 6.0 6.9 9.0}
        if {$start} {
            set windows {6.9 9.0 3.9 6.0}
        }
        set stop 9.0
    } else {
        set pc [list 0 0]
        lappend pc {*}[cycle_points 0.2 $transition]
        lappend pc {*}[edge_points 4.0 $transition $vdd 1]
        set end [expr {4.0 + [period $transition] / 2}]
        lappend pc {*}[edge_points [expr {$end + 2.0}] $transition $vdd 0]
        set d [list 0 [level $state]]
        set windows [list 3.9 [expr {$end + 1.9}] [expr {$end + 1.9}] [expr {$end + 4.0 + [period $transition] / 2}]]
        set stop [lindex $windows end]
    }
    if {$pin eq "PC"} {
        append text "[pc_source $pc]vd d 0 [pwl $d]\n"
    } else {
        append text "[pc_source $pc][source_name $pin] $lower 0 [pwl $d]\n"
    }
    lassign $windows rise_from rise_to fall_from fall_to
    set measures [list \
        "qrise integ i(v$lower) from=${rise_from}n to=${rise_to}n" \
        "qfall integ i(v$lower) from=${fall_from}n to=${fall_to}n" \
        "erise integ i(vvdd) from=${rise_from}n to=${rise_to}n" \
        "efall integ i(vvdd) from=${fall_from}n to=${fall_to}n"]
    append text [control 0.01 $stop $measures]
    set figures [run $name $text {qrise qfall erise efall}]

    # the mirrored PC of a falling-edge cell falls in the first window
    variable edge
    if {$pin eq "PC" && $edge eq "falling"} {
        set figures [dict create qrise [dict get $figures qfall] qfall [dict get $figures qrise] \
                                 erise [dict get $figures efall] efall [dict get $figures erise]]
        set windows [list $fall_from $fall_to $rise_from $rise_to]
    }

    lassign $windows rise_from rise_to fall_from fall_to
    set capacitance [larger [expr {abs([dict get $figures qrise]) / $vdd * 1e12}] \
                            [expr {abs([dict get $figures qfall]) / $vdd * 1e12}]]
    return [dict create capacitance $capacitance \
        rise_energy [expr {-[dict get $figures erise] * $vdd * 1e12}] \
        fall_energy [expr {-[dict get $figures efall] * $vdd * 1e12}] \
        rise_window [expr {$rise_to - $rise_from}] fall_window [expr {$fall_to - $fall_from}]]
}

proc char::larger {first second} {
    if {![number $first] || ![number $second]} {
        return -code error "larger of '$first' and '$second'"
    }
    return [expr {$first >= $second ? $first : $second}]
}

# Leakage (pW) of every source at the DC operating point with PC at its
# holding level, D at data and the latch held at stored by nodesets. A cell
# holds while PC is low before its rising edge or high before its falling
# one; at the other level it follows D, and a stored value against D has no
# operating point.
proc char::leakage {name data stored} {
    set vdd [vdd]
    set text [header "$name leakage"]
    append text [circuit {Q 0.001 Q_N 0.001}]
    append text "vpc pc 0 [level [holding_level]]\nvd d 0 [level $data]\n"
    append text [preset $stored .nodeset]
    append text ".control\nset num_threads=1\nop\n"
    append text "let power = -(v(vdd) * i(vvdd) + v(d) * i(vd) + v(pc) * i(vpc))\n"
    append text "let qend = v(q)\n"
    append text "echo \"vires power \$&power\"\necho \"vires qend \$&qend\"\nquit\n.endc\n.end\n"
    set figures [run $name $text {power qend}]
    set high [expr {[dict get $figures qend] > $vdd / 2}]
    if {$high != $stored} {
        return -code error "leakage run $name holds the wrong value"
    }
    return [expr {abs([dict get $figures power]) * 1e12}]
}

# ------------------------------------------------------------------------------
# Largest load
# ------------------------------------------------------------------------------

# The latch drives its outputs directly, and a capture only holds if the
# outputs have crossed before the sense node falls with PC. A load passes at
# a PC transition when, under the full sine of that transition, both outputs
# are within 10% of their rails by the start of the next capturing edge, for
# a capture of 1 and then 0 after a cycle that holds 0. D changes a quarter
# period before each capturing midpoint.
proc char::completes {name transition load} {
    variable running_slew
    set vdd [vdd]
    set period [period $transition]
    set start 0.2
    set stop [expr {$start + 4 * $period}]

    set change [expr {$start + $period}]
    set first [expr {$start + 2 * $period}]
    set second [expr {$start + 3 * $period}]
    set d [list 0 0]
    lappend d {*}[ramp_points $change $running_slew 0 $vdd]
    lappend d {*}[ramp_points $first $running_slew $vdd 0]

    set text [header "$name completes"]
    append text [circuit [list Q $load Q_N $load]]
    append text "[sine_source $start $transition]vd d 0 [pwl $d]\n"
    append text [preset 0]
    set measures [list \
        "q1 find v(q) at=[format %.6gn $first]" "qn1 find v(q_n) at=[format %.6gn $first]" \
        "q2 find v(q) at=[format %.6gn $second]" "qn2 find v(q_n) at=[format %.6gn $second]"]
    append text [sine_control $transition $stop $measures]
    set figures [run $name $text {q1 qn1 q2 qn2}]

    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    return [expr {[dict get $figures q1] >= $high && [dict get $figures qn1] <= $low
                  && [dict get $figures q2] <= $low && [dict get $figures qn2] >= $high}]
}

# Largest index load below which every load completes; an empty list of
# passing loads is an error.
proc char::largest_load {outcomes} {
    set largest ""
    foreach {load passed} [lsort -stride 2 -real -index 0 $outcomes] {
        if {!$passed} {
            break
        }
        set largest $load
    }
    if {$largest eq ""} {
        return -code error "no load completes a capture"
    }
    return $largest
}

namespace eval char {
    # steps of the largest-load search, pF: the Liberty's 1 fF
    variable load_resolution 0.001
}

# Whether a load is one of the index loads
proc char::index_load {load} {
    variable loads
    foreach point $loads {
        if {abs($point - $load) < 1e-9} {
            return 1
        }
    }
    return 0
}

# max_capacitance (pF): the largest load at which a capture completes at
# every PC transition of the index, to load_resolution. Every index load is
# run at every transition; at each transition whose largest completing index
# load is the least, the loads up to the next index load are then halved to
# one step. Returns the load and the outcome of every run, transition to
# load to outcome. Must run inside a task.
proc char::max_load {} {
    variable pc_transitions
    variable loads
    set scripts {}
    set points {}
    foreach transition $pc_transitions {
        foreach load $loads {
            lappend scripts [list char::completes completes_${transition}_$load $transition $load]
            lappend points $transition $load
        }
    }
    set outcomes [dict create]
    foreach {transition load} $points passed [together $scripts] {
        dict set outcomes $transition $load $passed
    }
    set least ""
    set largest [dict create]
    foreach transition $pc_transitions {
        if {[catch {largest_load [dict get $outcomes $transition]} load]} {
            return -code error "$load at PC transition $transition ns"
        }
        dict set largest $transition $load
        if {$least eq "" || $load < $least} {
            set least $load
        }
    }
    set sorted [lsort -real $loads]
    set position [lsearch -real -exact $sorted $least]
    if {$position == [llength $sorted] - 1} {
        return [list $least $outcomes]
    }
    set next [lindex $sorted [expr {$position + 1}]]
    set scripts {}
    foreach transition $pc_transitions {
        if {[dict get $largest $transition] == $least} {
            lappend scripts [list char::refine_load $transition $least $next]
        }
    }
    set found {}
    foreach result [together $scripts] {
        lassign $result load runs
        lappend found $load
        dict for {transition tried} $runs {
            dict for {tried_load passed} $tried {
                dict set outcomes $transition $tried_load $passed
            }
        }
    }
    return [list [tcl::mathfunc::min {*}$found] $outcomes]
}

# Largest load in whole steps from a completing load to a failing one at one
# transition, by halving; returns it and the outcome of each load tried.
proc char::refine_load {transition pass fail} {
    variable load_resolution
    set low [expr {round($pass / $load_resolution)}]
    set high [expr {round($fail / $load_resolution)}]
    if {$high <= $low} {
        return -code error "refine_load: failing load $fail is not above $pass"
    }
    set tried [dict create]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set load [format %.6g [expr {$middle * $load_resolution}]]
        set passed [completes completes_${transition}_$load $transition $load]
        dict set tried $transition $load $passed
        if {$passed} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [format %.6g [expr {$low * $load_resolution}]] $tried]
}
