# ------------------------------------------------------------------------------
# energy.tcl               waveform reading and energy integrals
# ------------------------------------------------------------------------------

namespace eval energy {}

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames: a dict from vector name to its list of values. Every line must
# hold one number for each name, and time must rise.
proc energy::read_wave {path} {
    if {![file readable $path]} {
        return -code error "no waveform $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        return -code error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        return -code error "$path has no vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set row 1
    set last ""
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            return -code error "$path line $row: [llength $values] values for [llength $names] vectors"
        }
        foreach name $names value $values {
            if {![regexp $number $value]} {
                return -code error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $values 0]
        if {$last ne "" && $time < $last} {
            return -code error "$path line $row: time runs backwards"
        }
        set last $time
    }
    return $columns
}

proc energy::column {wave name} {
    if {![dict exists $wave $name]} {
        return -code error "the waveform has no vector $name"
    }
    return [dict get $wave $name]
}

# Product of two columns, point by point.
proc energy::product {first second} {
    if {[llength $first] != [llength $second]} {
        return -code error "columns of unequal length"
    }
    return [lmap a $first b $second {expr {$a * $b}}]
}

# Power that a source delivers, from its node voltage and its branch
# current, which ngspice counts positive into the source.
proc energy::source_power {wave voltage current} {
    return [lmap v [column $wave $voltage] i [column $wave $current] {expr {-$v * $i}}]
}

# Trapezoidal integral of values over times from start to stop, with the
# ends interpolated, so a window need not fall on a time point. The window
# must lie inside the trace.
proc energy::integral {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        return -code error "a trace needs matching times and values"
    }
    if {$stop < $start} {
        return -code error "window ends before it starts"
    }
    # wrdata keeps nine digits of time, so a window may overrun the trace by
    # a rounding; it is clamped to the trace within that slack
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-6 * ($last - $first)}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        return -code error "window $start to $stop lies outside the trace"
    }
    set start [expr {max($start, $first)}]
    set stop [expr {min($stop, $last)}]
    set total 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set from [expr {max($previous_time, $start)}]
        set to [expr {min($time, $stop)}]
        if {$to > $from && $time > $previous_time} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_from [expr {$previous_value + $slope * ($from - $previous_time)}]
            set at_to [expr {$previous_value + $slope * ($to - $previous_time)}]
            set total [expr {$total + 0.5 * ($at_from + $at_to) * ($to - $from)}]
        }
        set previous_time $time
        set previous_value $value
        if {$time >= $stop} {
            break
        }
    }
    return $total
}

# Sums of a power trace over the rising and the falling halves of cycles
# first to last - 1 of a sine that starts at its trough at time zero.
proc energy::halves {times power period first last} {
    set rising 0.0
    set falling 0.0
    for {set cycle $first} {$cycle < $last} {incr cycle} {
        set start [expr {$cycle * $period}]
        set middle [expr {$start + $period / 2.0}]
        set end [expr {$start + $period}]
        set rising [expr {$rising + [integral $times $power $start $middle]}]
        set falling [expr {$falling + [integral $times $power $middle $end]}]
    }
    return [list $rising $falling]
}

# Larger of two figures; a non-number is an error.
proc energy::larger {first second} {
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    if {![regexp $number $first] || ![regexp $number $second]} {
        return -code error "larger of '$first' and '$second'"
    }
    return [expr {$first >= $second ? $first : $second}]
}

# Crossings of a level in either direction, interpolated, as a flat list of
# time and direction (rise or fall). A value on the level counts as above
# it. Every value must be a number.
proc energy::crossings {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        return -code error "a trace needs matching times and values"
    }
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach time $times value $values {
        if {![regexp $number $time] || ![regexp $number $value]} {
            return -code error "trace point '$time' '$value' is not a number"
        }
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set above [expr {$value >= $level}]
        if {$above != ($previous_value >= $level)} {
            set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            lappend found $at [expr {$above ? "rise" : "fall"}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Value of a trace at a time, interpolated.
proc energy::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        return -code error "time $at lies outside the trace"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Percentage by which a figure misses a reference.
proc energy::error_pct {figure reference} {
    if {$reference == 0} {
        return -code error "reference of zero"
    }
    return [expr {abs($figure - $reference) / abs($reference) * 100.0}]
}

# Times of the local maxima of a trace above a floor, one a hump: the largest
# sample of each stretch above the floor.
proc energy::peaks {times values floor} {
    set found {}
    set best ""
    set best_time ""
    foreach time $times value $values {
        if {$value > $floor} {
            if {$best eq "" || $value > $best} {
                set best $value
                set best_time $time
            }
        } elseif {$best ne ""} {
            lappend found $best_time
            set best ""
        }
    }
    return $found
}
