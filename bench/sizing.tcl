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
source [file join $here energy_pterf_1.tcl]

namespace eval sizing {
    variable corners  {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    variable selected typ_1p20V_25C

    # widths in um: cross-coupled PMOS, then sense pull-downs
    variable pair_widths     {0.15 0.22 0.30}
    variable pulldown_widths {0.15 0.22 0.30 0.42}

    # limits at every corner
    variable late_limit_fj  10.0
    variable held_limit_v   0.25
    variable setup_share    0.10

    # at 333 MHz
    variable transition  0.886
    variable data_slew   0.2

    # runs of one point at one corner stay under this count
    variable run_limit   80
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

# Role of a device line: pair (PMOS with a terminal on PC), pulldown (NMOS
# gated by D_b or D_p on a sense node), or "".
proc sizing::role {fields} {
    lassign $fields name drain gate source bulk model
    set sense {x y}
    if {$model eq "sg13_lv_pmos" && "pc" in [string tolower [list $drain $source]]} {
        return pair
    }
    if {$model eq "sg13_lv_nmos" && [string tolower $gate] in {d_b d_p}
            && ([string tolower $drain] in $sense || [string tolower $source] in $sense)} {
        return pulldown
    }
    return ""
}

# The netlist with the width of each sense device set from widths (role to
# um). Diffusion areas scale with the width and perimeters grow by twice the
# change, so the drawn wiring capacitance is kept as extracted.
proc sizing::resize {text widths} {
    set found [dict create pair 0 pulldown 0]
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
    set path [file join $::root build extracted pterf_1.spice]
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
    foreach role {pair pulldown} {
        if {![dict exists $widths $role]} {
            return -code error "$path has no $role device"
        }
    }
    return "pair [dict get $widths pair] um, pull-downs [dict get $widths pulldown] um"
}

# ------------------------------------------------------------------------------
# Held node
# ------------------------------------------------------------------------------

# Highest level of the held sense node during the captures of the measured
# cycles, from PC's 10% point to its peak: Y while D is high, X while D is
# low, D read at the rising midpoint. A node that swung in the cycle before
# still rests near the PMOS threshold at the trough, where D changes, and is
# discharged before PC reaches 10%.
proc sizing::held_peak {wave vdd} {
    set period [expr {1.0 / $bench::frequency}]
    set pi [expr {acos(-1)}]
    set tenth [expr {$period * acos(0.8) / (2 * $pi)}]
    set times [energy::column $wave time]
    set d [energy::column $wave v(d)]
    set nodes [dict create 0 [energy::column $wave v(xdut.x)] 1 [energy::column $wave v(xdut.y)]]
    set peak ""
    for {set cycle $bench::settle} {$cycle < $bench::cycles} {incr cycle} {
        set trough [expr {$cycle * $period}]
        set start [expr {$trough + $tenth}]
        set stop [expr {$trough + $period / 2}]
        set level [energy::value_at $times $d [expr {$trough + $period / 4}]]
        set node [dict get $nodes [expr {$level > $vdd / 2}]]
        foreach time $times value $node {
            if {$time >= $start && $time <= $stop && ($peak eq "" || $value > $peak)} {
                set peak $value
            }
        }
    }
    if {$peak eq ""} {
        return -code error "no sample of the held node in the measured cycles"
    }
    return $peak
}

# ------------------------------------------------------------------------------
# One point at one corner
# ------------------------------------------------------------------------------

# Writes the resized netlist and a model header into folder, runs the
# energy, late-change, held-node and setup cases, and returns their figures.
proc sizing::measure {corner pair pulldown folder} {
    variable transition
    variable data_slew
    variable run_limit
    file delete -force $folder
    file mkdir $folder

    set source [file join $::root build extracted pterf_1.spice]
    if {![file readable $source]} {
        return -code error "no extracted netlist $source (make extracted)"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set netlist [file join $folder pterf_1.spice]
    set channel [open $netlist w]
    puts $channel [resize $text [dict create pair $pair pulldown $pulldown]]
    close $channel

    set vdd [bench::outside_signoff $corner $netlist $folder]
    set char::corner  $corner
    set char::netlist $netlist
    set char::rundir  $folder
    set char::limit   $run_limit
    set bench::cycles 12
    set bench::settle 4
    set bench::probes {v(xdut.x) v(xdut.y)}
    char::cell pterf_1

    set tasks {}
    foreach {name pattern} {idle_0 0 idle_1 1 active toggle late late} {
        lappend tasks [list apply {{name pattern} {
            char::run $name [bench::deck $name pterf_1 $pattern sine] done
        }} $name $pattern]
    }
    foreach new {1 0} {
        lappend tasks [list apply {{new data_slew transition} {
            dict set ::sizing::setup $new [char::setup_time $data_slew $transition $new 0.0]
        }} $new $data_slew $transition]
    }
    variable setup [dict create]
    char::run_all $tasks

    set waves [dict create]
    foreach name {idle_0 idle_1 active late} {
        dict set waves $name [energy::read_wave [file join $folder $name wave.txt]]
    }
    set figures [dict create]
    foreach name {idle_0 idle_1} {
        dict set figures $name [lindex [bench::supply_account [dict get $waves $name]] 0]
    }
    set late_wave [dict get $waves late]
    set times [energy::column $late_wave time]
    set period [expr {1.0 / $bench::frequency}]
    set late_pc [energy::integral $times [energy::source_power $late_wave v(pc) i(vpc)] \
        [expr {$bench::settle * $period}] [expr {$bench::cycles * $period}]]

    set held {}
    foreach name {idle_0 idle_1 active} {
        lappend held [held_peak [dict get $waves $name] $vdd]
    }
    return [dict create \
        idle_fj  [expr {[energy::larger [dict get $figures idle_0] [dict get $figures idle_1]] * 1e15}] \
        late_fj  [expr {$late_pc / ($bench::cycles - $bench::settle) * 1e15}] \
        held_v   [tcl::mathfunc::max {*}$held] \
        setup_ps [expr {[energy::larger [dict get $setup 1] [dict get $setup 0]] * 1000}] \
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
    foreach key {late_fj held_v setup_ps} {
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
    return $reasons
}

# Point with the least idle energy at the selection corner among those that
# pass at every corner. results maps "pair pulldown" to corner to figures.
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
    variable corners
    variable selected
    set lines [list \
        "# sizing.tcl report: generated by bench/sizing.tcl ($stamp); do not edit" \
        "# pterf_1 sense devices at 333 MHz, worst of $corners" \
        "# widths set on the extracted netlist of the layout with $drawn"]
    lappend lines [format "%-6s %-8s %9s %9s %8s %8s  %s" pair pulldown idle_fJ late_fJ held_V setup_ps verdict]
    dict for {point by_corner} $results {
        lassign $point pair pulldown
        set late {}
        set held {}
        set setup {}
        set reasons {}
        foreach corner $corners {
            if {![dict exists $by_corner $corner]} {
                return -code error "point $point has no figures at $corner"
            }
            set figures [dict get $by_corner $corner]
            lappend late [dict get $figures late_fj]
            lappend held [dict get $figures held_v]
            lappend setup [dict get $figures setup_ps]
            foreach reason [failures $figures $period_ns] {
                lappend reasons "$reason at $corner"
            }
        }
        set verdict [expr {[llength $reasons] ? "fails: [join $reasons {, }]" : "passes"}]
        if {$point eq $chosen} {
            set verdict "chosen"
        }
        lappend lines [format "%-6s %-8s %9.4f %9.3f %8.4f %8.1f  %s" $pair $pulldown \
            [dict get $by_corner $selected idle_fj] [tcl::mathfunc::max {*}$late] \
            [tcl::mathfunc::max {*}$held] [tcl::mathfunc::max {*}$setup] $verdict]
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# A point at one corner runs in a process of its own, since the
# characteriser's corner and netlist are process-wide.
proc sizing::point_main {arguments} {
    lassign $arguments corner pair pulldown folder
    set char::workers 2
    set figures [measure $corner $pair $pulldown $folder]
    dict for {key value} $figures {
        puts "$key = $value"
    }
}

proc sizing::spawn {job} {
    variable pending
    variable running
    variable workers
    while {$running < $workers && [llength $pending] > 0} {
        set pending [lassign $pending job]
        lassign $job corner pair pulldown folder
        set command [list [info nameofexecutable] [info script] --point $corner $pair $pulldown $folder]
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
    lassign $job corner pair pulldown folder
    if {$status} {
        set ::sizing::failure "$corner $pair $pulldown: $output($channel) $message"
        set ::sizing::done 1
        return
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output($channel)] {
        dict set figures $key $value
    }
    dict set results [list $pair $pulldown] $corner $figures
    puts [format "sizing: %-16s pair %s pulldown %s: %s" $corner $pair $pulldown $figures]
    if {[incr ::sizing::finished] == $::sizing::total} {
        set ::sizing::done 1
    }
    spawn {}
}

proc sizing::main {arguments} {
    variable corners
    variable pair_widths
    variable pulldown_widths
    variable transition
    variable pending
    variable running 0
    variable results [dict create]
    variable workers
    lassign $arguments output
    if {$output eq ""} {
        return -code error "usage: sizing.tcl REPORT"
    }
    set workers [bench::workers]
    set folder [file join $::root build sizing pterf_1]
    file delete -force $folder

    set pending {}
    foreach pair $pair_widths {
        foreach pulldown $pulldown_widths {
            dict set results [list $pair $pulldown] [dict create]
            foreach corner $corners {
                lappend pending [list $corner $pair $pulldown [file join $folder ${pair}_$pulldown $corner]]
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
    set stamp "run of [clock format $start -format {%Y-%m-%d %H:%M UTC} -gmt 1], build/sizing/pterf_1"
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
