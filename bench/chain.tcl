# ------------------------------------------------------------------------------
# chain.tcl                patterns, bookkeeping and margins of shift chains
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. char flipflop.tcl]

namespace eval chain {
    # repeated data pattern; its first five bits hold 0>1, 1>1, 1>0 and 0>0
    variable base {0 1 1 0 0 1 0}

    # PC frequencies of the runs: period and 10 to 90% PC transition in ns,
    # and the suffix of their figures
    variable frequencies [dict create \
        333mhz [dict create period 3.0               pc_transition 0.886 suffix ""] \
        300mhz [dict create period [expr {10.0 / 3}] pc_transition 0.984 suffix _300mhz]]

    # Settings of each capture edge of a flip-flop. The phase of the PC
    # sine, in degrees, puts the first capturing midpoint a quarter period
    # after time zero, so that the data input may move at time zero and
    # every period.
    variable edges [dict create \
        rising  [dict create phase -90 capture rise hold hold_rising] \
        falling [dict create phase 90  capture fall hold hold_falling]]

    # logic levels as shares of VDD
    variable low_share   0.2
    variable high_share  0.8
}

# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------

# Settings of a flip-flop a chain can be built of, from the characteriser's
# capture edge of the cell
proc chain::flop {cell} {
    variable edges
    set flops $char::capture_edges
    if {![dict exists $flops $cell]} {
        return -code error "unknown cell '$cell', not one of [join [dict keys $flops] {, }]"
    }
    return [dict get $edges [dict get $flops $cell]]
}

proc chain::edge_name {cell} {
    return [dict get {rise rising fall falling} [dict get [flop $cell] capture]]
}

# Sine power-clock source of a chain of cell, in ngspice syntax
proc chain::pc_source {cell vdd period} {
    set half [expr {$vdd / 2.0}]
    return [format "vpc pc 0 sin(%g %g %.12g 0 0 %g)" $half $half [expr {1e9 / $period}] \
        [dict get [flop $cell] phase]]
}

# Midpoint crossings of PC in the sense on which cell captures
proc chain::capture_edges {times pc vdd cell} {
    set sense [dict get [flop $cell] capture]
    set found {}
    foreach {at direction} [crossings $times $pc [expr {$vdd / 2.0}]] {
        if {$direction eq $sense} {
            lappend found $at
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

proc chain::pattern {count} {
    variable base
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [lindex $base [expr {$i % [llength $base]}]]
    }
    return $bits
}

# Distinct transitions of a bit list, as sorted "from>to" words
proc chain::transitions {bits} {
    set found {}
    foreach previous [lrange $bits 0 end-1] next [lrange $bits 1 end] {
        lappend found "$previous>$next"
    }
    return [lsort -unique $found]
}

# ------------------------------------------------------------------------------
# Expected bits
# ------------------------------------------------------------------------------

# Bit that a stage holds after its capture edge cycle (both from 1), where
# lag is the stage's slice: slice 1 takes the pattern bit of its own cycle,
# and each later slice lags by one cycle. Empty until the stage holds a bit
# of the pattern.
proc chain::expected {bits lag cycle} {
    set index [expr {$cycle - $lag}]
    if {$index < 0 || $index >= [llength $bits]} {
        return ""
    }
    return [lindex $bits $index]
}

# samples holds one list a stage, one level a cycle (0, 1 or x), and lags
# the number of cycles that each stage lags the pattern by (its slice). A
# level that is neither 0 nor 1 counts as an error wherever it is judged.
proc chain::shift_errors {bits lags samples} {
    if {[llength $lags] != [llength $samples]} {
        return -code error "[llength $samples] stages sampled for [llength $lags] lags"
    }
    set errors 0
    foreach lag $lags levels $samples {
        set cycle 0
        foreach level $levels {
            incr cycle
            set bit [expected $bits $lag $cycle]
            if {$bit ne "" && $level ne $bit} {
                incr errors
            }
        }
    }
    return $errors
}

proc chain::level {volts vdd} {
    variable low_share
    variable high_share
    if {$volts <= $low_share * $vdd} {
        return 0
    }
    if {$volts >= $high_share * $vdd} {
        return 1
    }
    return x
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# Linear interpolation of a waveform at a time inside its span
proc chain::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        return -code error "time $time outside the waveform ($first to $last)"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    if {$index == [llength $times] - 1 || $t0 == $time} {
        return $v0
    }
    set t1 [lindex $times $index+1]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Crossings of a level as {time rise|fall ...}, interpolated between points
proc chain::crossings {times values level} {
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $level && $value >= $level} {
            set sense rise
        } elseif {$previous_value > $level && $value <= $level} {
            set sense fall
        } else {
            set previous_time $time
            set previous_value $value
            continue
        }
        set at [expr {$previous_time + ($level - $previous_value)
                      * ($time - $previous_time) / ($value - $previous_value)}]
        lappend found $at $sense
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Edges of a logic waveform as {t50 slew sense ...}, those that cross 50%
# from time from up to time until where they are given. The slew is the 10
# to 90% time around each 50% crossing: the last crossing of the start level
# before it and the first crossing of the end level after it.
proc chain::edges {times values vdd {until ""} {from ""}} {
    set low_crossings [crossings $times $values [expr {0.1 * $vdd}]]
    set high_crossings [crossings $times $values [expr {0.9 * $vdd}]]
    set found {}
    foreach {middle sense} [crossings $times $values [expr {0.5 * $vdd}]] {
        if {$until ne "" && $middle > $until} {
            break
        }
        if {$from ne "" && $middle < $from} {
            continue
        }
        if {$sense eq "rise"} {
            set before [last_before $low_crossings $middle rise]
            set after [first_after $high_crossings $middle rise]
        } else {
            set before [last_before $high_crossings $middle fall]
            set after [first_after $low_crossings $middle fall]
        }
        if {$before eq "" || $after eq ""} {
            return -code error "edge at $middle does not pass 10% and 90%"
        }
        lappend found $middle [expr {$after - $before}] $sense
    }
    return $found
}

proc chain::last_before {crossings time sense} {
    set found ""
    foreach {at direction} $crossings {
        if {$at > $time} {
            break
        }
        if {$direction eq $sense} {
            set found $at
        }
    }
    return $found
}

proc chain::first_after {crossings time sense} {
    foreach {at direction} $crossings {
        if {$at >= $time && $direction eq $sense} {
            return $at
        }
    }
    return ""
}

# Latest of the sorted launch times at or before time; empty if none
proc chain::launch {launches time} {
    set found ""
    foreach at $launches {
        if {$at > $time} {
            break
        }
        set found $at
    }
    return $found
}

# ------------------------------------------------------------------------------
# Hold margin
# ------------------------------------------------------------------------------

# Hold limit of a cell's D at a PC transition for each data slew of the
# table, in ns, from the hold tables of its capturing edge. The transition
# may fall between index points.
proc chain::hold_limits {library cell pc_transition} {
    set timing [libread::timing $library $cell D PC [dict get [flop $cell] hold]]
    set index [libread::attribute [libread::one $timing rise_constraint] index_1]
    set slews [lsearch -all -inline -not [split [join $index] ", "] {}]
    set limits [dict create]
    foreach slew $slews {
        set rise [libread::interpolate $timing rise_constraint $slew $pc_transition]
        set fall [libread::interpolate $timing fall_constraint $slew $pc_transition]
        dict set limits $slew [hold_limit $rise $fall]
    }
    return $limits
}

proc chain::hold_limit {rise fall} {
    return [expr {max($rise, $fall)}]
}

# Index point nearest to value; the lower one on a tie
proc chain::nearest {points value} {
    set best ""
    foreach point $points {
        if {$best eq "" || abs($point - $value) < abs($best - $value)} {
            set best $point
        }
    }
    if {$best eq ""} {
        return -code error "no index points"
    }
    return $best
}

# Hold margins of one data input: every edge after the first launch gives
# (t50 minus its launch) minus the limit at the index slew nearest its own.
# limits is a dict of index slew to hold limit, all in one time unit. Edges
# before the first launch are the settling of the initial state.
proc chain::margins {edges launches limits} {
    set found {}
    foreach {middle slew sense} $edges {
        set launched [launch $launches $middle]
        if {$launched eq ""} {
            continue
        }
        set limit [dict get $limits [nearest [dict keys $limits] $slew]]
        lappend found [expr {$middle - $launched - $limit}]
    }
    return $found
}

proc chain::least {values} {
    if {[llength $values] == 0} {
        return -code error "no values to reduce"
    }
    return [tcl::mathfunc::min {*}$values]
}

# ------------------------------------------------------------------------------
# Figures and rows
# ------------------------------------------------------------------------------

# A figure rounded down to 0.1, so that a value just below a bound of zero
# never prints as 0.0 or -0.0.
proc chain::figure_text {value} {
    set tenths [expr {floor($value * 10.0 + 1e-6)}]
    if {$tenths == 0} {
        return 0.0
    }
    return [format %.1f [expr {$tenths / 10.0}]]
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Port list of a subcircuit in a netlist text
proc chain::ports {text cell} {
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\.subckt\[ \t\]+$cell\[ \t\]+(\[^\n\]*)\$" $text -> portlist]} {
        return -code error "no .subckt $cell"
    }
    set ports {}
    foreach word [regexp -all -inline {\S+} $portlist] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# Instance line with nets given as a dict of port name to net
proc chain::instance {name cell ports nets} {
    set line $name
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $nets $key]} {
            return -code error "$cell port $port has no net"
        }
        append line " " [dict get $nets $key]
    }
    return "$line $cell"
}

# An input that takes each bit of bits in turn, ramping at the start of
# each PC period whose bit differs from the last, as PWL points in ns and V
proc chain::bit_points {bits period vdd slew} {
    set points [list 0 [expr {[lindex $bits 0] * $vdd}]]
    for {set c 1} {$c < [llength $bits]} {incr c} {
        set from [lindex $bits $c-1]
        set to [lindex $bits $c]
        if {$from != $to} {
            lappend points {*}[char::ramp_points [expr {$c * $period}] $slew \
                [expr {$from * $vdd}] [expr {$to * $vdd}]]
        }
    }
    return $points
}

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

# The settings signoff gives a command bench, each one present and usable
proc chain::environment {} {
    set settings [dict create]
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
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
