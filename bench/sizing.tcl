#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# sizing.tcl               sense-device sizing sweep on extracted netlists
# ------------------------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char engine.tcl]
source [file join $root char flipflop.tcl]
source [file join $here energy.tcl]
source [file join $here energy_flop.tcl]

namespace eval sizing {
    variable corners  {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    variable selected typ_1p20V_25C

    # cell under sweep, set by main
    variable cell pterf_1

    # Devices and widths in um of each cell: the cross-coupled pair on PC,
    # then the sense devices gated by D_b and D_p. The nTERF pull-ups are
    # PMOS, so their range starts where they outdrive the narrowest pair.
    variable devices {
        pterf_1 {pair sg13_lv_pmos sense sg13_lv_nmos sense_name pull-downs}
        nterf_1 {pair sg13_lv_nmos sense sg13_lv_pmos sense_name pull-ups}
    }
    variable widths {
        pterf_1 {pair {0.15 0.22 0.30} sense {0.15 0.22 0.30 0.42}}
        nterf_1 {pair {0.15 0.22 0.30} sense {0.30 0.42 0.60 0.80}}
    }

    # limits at every corner
    variable late_limit_fj  10.0
    variable held_limit_v   0.25
    variable setup_share    0.10

    # at 333 MHz
    variable transition  0.886
    variable data_slew   0.2

    # Capture scan: D changes at each of scan_steps equal steps over the
    # period before the capture edge, at each PC transition (300, 333 and
    # 500 MHz), and must be stored at that edge and the next
    variable scan_transitions {0.984 0.886 0.590}
    variable scan_steps       12
    variable scan_slew        0.1

    # runs of one point at one corner stay under this count
    variable run_limit   120
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# A SPICE number with an optional scale suffix, in SI units.
proc sizing::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)$} $text -> number suffix]} {
        return -code error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Role of a device line in the cell under sweep: pair (the cell's pair model
# with a terminal on PC), sense (the sense model gated by D_b or D_p on a
# sense node), or "".
proc sizing::role {fields} {
    variable cell
    variable devices
    lassign $fields name drain gate source bulk model
    set models [dict get $devices $cell]
    set sense {x y}
    set ends [string tolower [list $drain $source]]
    if {$model eq [dict get $models pair] && "pc" in $ends} {
        return pair
    }
    if {$model eq [dict get $models sense] && [string tolower $gate] in {d_b d_p}
            && ([lindex $ends 0] in $sense || [lindex $ends 1] in $sense)} {
        return sense
    }
    return ""
}

# The netlist with the width of each sense device set from widths (role to
# um). Diffusion areas scale with the width and perimeters grow by twice the
# change, so the drawn wiring capacitance is kept as extracted.
proc sizing::resize {text widths} {
    set found [dict create pair 0 sense 0]
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set role [expr {[llength $fields] >= 6 && [string match -nocase x* [lindex $fields 0]] ? [role $fields] : ""}]
        if {$role eq "" || ![dict exists $widths $role]} {
            lappend lines $line
            continue
        }
        dict incr found $role
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key text]} {
                return -code error "unreadable parameter '$field' of [lindex $fields 0]"
            }
            dict set parameters $key $text
        }
        foreach key {w ad as pd ps} {
            if {![dict exists $parameters $key]} {
                return -code error "[lindex $fields 0] has no $key"
            }
        }
        set old [value [dict get $parameters w]]
        set new [expr {[dict get $widths $role] * 1e-6}]
        dict set parameters w [format %.6gu [expr {$new * 1e6}]]
        foreach key {ad as} {
            dict set parameters $key [format %.6g [expr {[value [dict get $parameters $key]] * $new / $old}]]
        }
        foreach key {pd ps} {
            dict set parameters $key [format %.6g [expr {[value [dict get $parameters $key]] + 2 * ($new - $old)}]]
        }
        set text_line [join [lrange $fields 0 5]]
        dict for {key text} $parameters {
            append text_line " $key=$text"
        }
        lappend lines $text_line
    }
    dict for {role count} $found {
        if {[dict exists $widths $role] && $count != 2} {
            return -code error "the netlist has $count $role devices, not 2"
        }
    }
    return [join $lines \n]
}

# Widths of the sense devices as drawn, from the extracted netlist
proc sizing::drawn_widths {} {
    variable cell
    variable devices
    set path [file join $::root build extracted $cell.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set widths [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 6 && [set role [role $fields]] ne ""
                && [regexp {\mw=(\S+)} $line -> width]} {
            dict set widths $role [format %.2f [expr {[value $width] * 1e6}]]
        }
    }
    foreach role {pair sense} {
        if {![dict exists $widths $role]} {
            return -code error "$path has no $role device"
        }
    }
    return "pair [dict get $widths pair] um, [dict get $devices $cell sense_name] [dict get $widths sense] um"
}

# ------------------------------------------------------------------------------
# Held node
# ------------------------------------------------------------------------------

# Largest departure of the held sense node from its rail during the
# captures of the measured cycles, from PC's 10% point to the end of the
# capture edge: Y while D is high, X while D is low, D read at the edge's
# midpoint. pTERF captures on the rising half (the node must stay near 0 V),
# nTERF on the falling half (near VDD). A node that swung in the cycle
# before still rests near the pair's threshold where D changes, and is
# brought back before PC reaches 10%.
proc sizing::held_peak {wave vdd} {
    variable cell
    set period [expr {1.0 / $bench::frequency}]
    set pi [expr {acos(-1)}]
    set tenth [expr {$period * acos(0.8) / (2 * $pi)}]
    set falling [expr {[dict get $char::capture_edges $cell] eq "falling"}]
    set times [energy::column $wave time]
    set d [energy::column $wave v(d)]
    set nodes [dict create 0 [energy::column $wave v(xdut.x)] 1 [energy::column $wave v(xdut.y)]]
    set peak ""
    for {set cycle $bench::settle} {$cycle < $bench::cycles} {incr cycle} {
        set base [expr {$cycle * $period + ($falling ? $period / 2 : 0)}]
        set start [expr {$base + $tenth}]
        set stop [expr {$base + $period / 2}]
        set level [energy::value_at $times $d [expr {$base + $period / 4}]]
        set node [dict get $nodes [expr {$level > $vdd / 2}]]
        foreach time $times value $node {
            set departure [expr {$falling ? $vdd - $value : $value}]
            if {$time >= $start && $time <= $stop && ($peak eq "" || $departure > $peak)} {
                set peak $departure
            }
        }
    }
    if {$peak eq ""} {
        return -code error "no sample of the held node in the measured cycles"
    }
    return $peak
}

# ------------------------------------------------------------------------------
# Capture scan
# ------------------------------------------------------------------------------

# Eight PC cycles without gaps. D is old through the first capture edges,
# changes to new step/steps of a period before the midpoint of edge 3 and
# back to old as long before edge 6. Q is read three quarters of a period
# after edges 3, 4, 6 and 7. A change a whole period early lands on the
# midpoint of the edge before, whose capture is not judged.
proc sizing::scan_deck {name transition step old} {
    variable scan_steps
    variable scan_slew
    set vdd [char::vdd]
    set period [char::period $transition]
    set start 0.2
    set quarter [char::sine_time $transition 0.5]
    set new [expr {!$old}]

    set pc [list 0 0]
    for {set cycle 0} {$cycle < 8} {incr cycle} {
        lappend pc {*}[char::cycle_points [expr {$start + $cycle * $period}] $transition]
    }
    set early [expr {$step * $period / $scan_steps}]
    set d [list 0 [char::level $old]]
    foreach {edge from to} [list 3 $old $new 6 $new $old] {
        set middle [expr {$start + $edge * $period + $quarter}]
        lappend d {*}[char::ramp_points [expr {$middle - $early}] $scan_slew [char::level $from] [char::level $to]]
    }

    set text [char::header "$name capture scan"]
    append text [char::circuit {Q 0.001 Q_N 0.001}]
    append text "[char::pc_source $pc]vd d 0 [char::pwl $d]\n"
    set measures {}
    foreach edge {3 4 6 7} {
        set at [expr {$start + $edge * $period + $quarter + 0.75 * $period}]
        lappend measures "q$edge find v(q) at=[format %.6gn $at]"
    }
    set stop [expr {$start + 8 * $period + 0.1}]
    append text [char::control [expr {$transition / 40.0}] $stop $measures]
    return $text
}

# Wrong captures of one scan deck: Q must read new after edges 3 and 4 and
# old after edges 6 and 7, within 10% of its rail.
proc sizing::scan_errors {figures old vdd} {
    set errors 0
    foreach {edge value} [list 3 [expr {!$old}] 4 [expr {!$old}] 6 $old 7 $old] {
        set q [dict get $figures q$edge]
        if {$value ? $q < 0.9 * $vdd : $q > 0.1 * $vdd} {
            incr errors
        }
    }
    return $errors
}

# Tasks of the scan at the set corner. Each adds its wrong captures to
# ::sizing::scan_failed as "MHz step" once for every wrong capture.
proc sizing::scan_tasks {} {
    variable scan_transitions
    variable scan_steps
    set tasks {}
    foreach transition $scan_transitions {
        for {set step 1} {$step <= $scan_steps} {incr step} {
            foreach old {0 1} {
                lappend tasks [list apply {{transition step old} {
                    set name [format "scan_%s_%02d_%d" $transition $step $old]
                    set figures [char::run $name [sizing::scan_deck $name $transition $step $old] {q3 q4 q6 q7}]
                    set errors [sizing::scan_errors $figures $old [char::vdd]]
                    set megahertz [format %.0f [expr {1000.0 / [char::period $transition]}]]
                    for {set i 0} {$i < $errors} {incr i} {
                        lappend ::sizing::scan_failed "$megahertz $step"
                    }
                }} $transition $step $old]
            }
        }
    }
    return $tasks
}

# ------------------------------------------------------------------------------
# One point at one corner
# ------------------------------------------------------------------------------

# Writes the resized netlist and a model header into folder, runs the
# energy, late-change, held-node, setup and scan cases, and returns their
# figures. The late figure is what the late run spends per cycle over the
# active one, whose D makes as many changes at the legal time: the fight of
# a late pull-down against the pTERF pair draws on PC, that of a late
# pull-up against the nTERF pair on VDD, and the difference holds both.
proc sizing::measure {corner pair sense folder} {
    variable cell
    variable transition
    variable data_slew
    variable run_limit
    file delete -force $folder
    file mkdir $folder

    set source [file join $::root build extracted $cell.spice]
    if {![file readable $source]} {
        return -code error "no extracted netlist $source (make extracted)"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set netlist [file join $folder $cell.spice]
    set channel [open $netlist w]
    puts $channel [resize $text [dict create pair $pair sense $sense]]
    close $channel

    set vdd [bench::outside_signoff $corner $netlist $folder]
    set char::corner  $corner
    set char::netlist $netlist
    set char::rundir  $folder
    set char::limit   $run_limit
    set bench::cycles 12
    set bench::settle 4
    set bench::probes {v(xdut.x) v(xdut.y)}
    char::cell $cell

    set tasks {}
    foreach {name pattern} {idle_0 0 idle_1 1 active toggle late late} {
        lappend tasks [list apply {{name cell pattern} {
            char::run $name [bench::deck $name $cell $pattern sine] done
        }} $name $cell $pattern]
    }
    foreach new {1 0} {
        lappend tasks [list apply {{new data_slew transition} {
            dict set ::sizing::setup $new [char::setup_time $data_slew $transition $new 0.0]
        }} $new $data_slew $transition]
    }
    lappend tasks {*}[scan_tasks]
    variable setup [dict create]
    variable scan_failed {}
    char::run_all $tasks

    set figures [dict create]
    foreach name {idle_0 idle_1 active late} {
        set wave [energy::read_wave [file join $folder $name wave.txt]]
        dict set figures $name [lindex [bench::supply_account $wave] 0]
        if {$name ne "late"} {
            lappend held [held_peak $wave $vdd]
        }
    }
    set late [expr {[dict get $figures late] - [dict get $figures active]}]
    return [dict create \
        idle_fj  [expr {[energy::larger [dict get $figures idle_0] [dict get $figures idle_1]] * 1e15}] \
        late_fj  [expr {$late * 1e15}] \
        held_v   [tcl::mathfunc::max {*}$held] \
        setup_ps [expr {[energy::larger [dict get $setup 1] [dict get $setup 0]] * 1000}] \
        scan     [llength $scan_failed] \
        runs     $char::runs]
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# Reasons a point fails at one corner; empty when it passes.
proc sizing::failures {figures period_ns} {
    variable late_limit_fj
    variable held_limit_v
    variable setup_share
    foreach key {late_fj held_v setup_ps scan} {
        if {![dict exists $figures $key] || ![char::number [dict get $figures $key]]} {
            return -code error "no figure $key"
        }
    }
    set reasons {}
    if {[dict get $figures late_fj] >= $late_limit_fj} {
        lappend reasons "late change [format %.2f [dict get $figures late_fj]] fJ"
    }
    if {[dict get $figures held_v] >= $held_limit_v} {
        lappend reasons "held node [format %.3f [dict get $figures held_v]] V"
    }
    if {[dict get $figures setup_ps] > $setup_share * $period_ns * 1000} {
        lappend reasons "setup [format %.0f [dict get $figures setup_ps]] ps"
    }
    if {[dict get $figures scan] > 0} {
        lappend reasons "[dict get $figures scan] wrong captures in the scan"
    }
    return $reasons
}

# Point with the least idle energy at the selection corner among those that
# pass at every corner. results maps "pair sense" to corner to figures.
proc sizing::choose {results period_ns} {
    variable selected
    set best ""
    set least ""
    dict for {point by_corner} $results {
        set passes 1
        dict for {corner figures} $by_corner {
            if {[llength [failures $figures $period_ns]] > 0} {
                set passes 0
            }
        }
        if {!$passes} {
            continue
        }
        if {![dict exists $by_corner $selected]} {
            return -code error "point $point has no figures at $selected"
        }
        set idle [dict get $by_corner $selected idle_fj]
        if {$least eq "" || $idle < $least} {
            set least $idle
            set best $point
        }
    }
    if {$best eq ""} {
        return -code error "no point passes at every corner"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc sizing::report {results chosen period_ns stamp drawn} {
    variable cell
    variable corners
    variable selected
    variable devices
    variable scan_steps
    variable scan_transitions
    set megahertz [lmap transition $scan_transitions {format %.0f [expr {1000.0 / [char::period $transition]}]}]
    set lines [list \
        "# sizing.tcl report: generated by bench/sizing.tcl ($stamp); do not edit" \
        "# $cell sense devices at 333 MHz, worst of $corners" \
        "# widths set on the extracted netlist of the layout with $drawn" \
        "# late: energy per cycle of the late run over the active run; held: departure from the rail" \
        "# scan: wrong captures of [expr {2 * 4 * $scan_steps * [llength $scan_transitions]}] at each corner, D changed at $scan_steps steps over the period at [join $megahertz {, }] MHz"]
    lappend lines [format "%-6s %-6s %9s %9s %8s %8s %5s  %s" pair sense idle_fJ late_fJ held_V setup_ps scan verdict]
    dict for {point by_corner} $results {
        lassign $point pair sense
        set late {}
        set held {}
        set setup {}
        set scan {}
        set reasons {}
        foreach corner $corners {
            if {![dict exists $by_corner $corner]} {
                return -code error "point $point has no figures at $corner"
            }
            set figures [dict get $by_corner $corner]
            lappend late [dict get $figures late_fj]
            lappend held [dict get $figures held_v]
            lappend setup [dict get $figures setup_ps]
            lappend scan [dict get $figures scan]
            foreach reason [failures $figures $period_ns] {
                lappend reasons "$reason at $corner"
            }
        }
        set verdict [expr {[llength $reasons] ? "fails: [join $reasons {, }]" : "passes"}]
        if {$point eq $chosen} {
            set verdict "chosen"
        }
        lappend lines [format "%-6s %-6s %9.4f %9.3f %8.4f %8.1f %5d  %s" $pair $sense \
            [dict get $by_corner $selected idle_fj] [tcl::mathfunc::max {*}$late] \
            [tcl::mathfunc::max {*}$held] [tcl::mathfunc::max {*}$setup] \
            [tcl::mathfunc::max {*}$scan] $verdict]
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# A point at one corner runs in a process of its own, since the
# characteriser's corner and netlist are process-wide.
proc sizing::point_main {arguments} {
    lassign $arguments cell corner pair sense folder
    select $cell
    set char::workers 2
    set figures [measure $corner $pair $sense $folder]
    dict for {key value} $figures {
        puts "$key = $value"
    }
}

proc sizing::select {name} {
    variable cell
    variable devices
    if {![dict exists $devices $name]} {
        return -code error "no sweep for cell '$name'"
    }
    set cell $name
}

proc sizing::spawn {job} {
    variable cell
    variable pending
    variable running
    variable workers
    while {$running < $workers && [llength $pending] > 0} {
        set pending [lassign $pending job]
        lassign $job corner pair sense folder
        set command [list [info nameofexecutable] [info script] --point $cell $corner $pair $sense $folder]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        incr running
        fileevent $channel readable [list sizing::collect $channel $job]
    }
}

proc sizing::collect {channel job} {
    variable output
    variable running
    variable results
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    lassign $job corner pair sense folder
    if {$status} {
        set ::sizing::failure "$corner $pair $sense: $output($channel) $message"
        set ::sizing::done 1
        return
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output($channel)] {
        dict set figures $key $value
    }
    dict set results [list $pair $sense] $corner $figures
    puts [format "sizing: %-16s pair %s sense %s: %s" $corner $pair $sense $figures]
    if {[incr ::sizing::finished] == $::sizing::total} {
        set ::sizing::done 1
    }
    spawn {}
}

proc sizing::main {arguments} {
    variable cell
    variable corners
    variable widths
    variable transition
    variable pending
    variable running 0
    variable results [dict create]
    variable workers
    lassign $arguments name output
    if {[llength $arguments] != 2} {
        return -code error "usage: sizing.tcl CELL REPORT"
    }
    select $name
    set workers [bench::workers]
    set folder [file join $::root build sizing $cell]
    file delete -force $folder

    set pending {}
    foreach pair [dict get $widths $cell pair] {
        foreach sense [dict get $widths $cell sense] {
            dict set results [list $pair $sense] [dict create]
            foreach corner $corners {
                lappend pending [list $corner $pair $sense [file join $folder ${pair}_$sense $corner]]
            }
        }
    }
    set ::sizing::total [llength $pending]
    set ::sizing::finished 0
    set ::sizing::failure ""
    set start [clock seconds]
    spawn {}
    vwait ::sizing::done
    if {$::sizing::failure ne ""} {
        return -code error $::sizing::failure
    }

    set period_ns [char::period $transition]
    set chosen [choose $results $period_ns]
    set stamp "run of [clock format $start -format {%Y-%m-%d %H:%M UTC} -gmt 1], build/sizing/$cell"
    set text [report $results $chosen $period_ns $stamp [drawn_widths]]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts -nonewline $text
    puts "sizing: $::sizing::total runs of a point at a corner in [expr {[clock seconds] - $start}] s, wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--point"} {
        set status [catch {sizing::point_main [lrange $argv 1 end]} message]
    } else {
        set status [catch {sizing::main $argv} message]
    }
    if {$status} {
        puts stderr "sizing: $message"
        exit 1
    }
    exit 0
}
