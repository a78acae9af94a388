# ------------------------------------------------------------------------------
# libread.tcl              minimal Liberty reader for the project's tools
# ------------------------------------------------------------------------------

namespace eval libread {}

# Tokens of a Liberty text: words, quoted strings and punctuation. Comments
# and line continuations are dropped.
proc libread::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set pattern {\s*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)}
    set index 0
    set length [string length $text]
    while {$index < $length} {
        if {![regexp -start $index -indices $pattern $text whole token]} {
            if {[string trim [string range $text $index end]] eq ""} {
                break
            }
            return -code error "unreadable Liberty text at offset $index"
        }
        lassign $token first last
        lappend tokens [string range $text $first $last]
        set index [expr {[lindex $whole 1] + 1}]
    }
    return $tokens
}

# Parses one group from the token list at position; returns
# {group_type args attributes children next_position}, where attributes is a
# dict of simple and complex attributes and children a list of groups.
proc libread::group {tokens position} {
    set type [lindex $tokens $position]
    incr position
    expect $tokens $position "("
    incr position
    set arguments {}
    while {[lindex $tokens $position] ne ")"} {
        set token [lindex $tokens $position]
        if {$token eq ""} {
            return -code error "Liberty ends inside the arguments of $type"
        }
        if {$token ne ","} {
            lappend arguments [string trim $token \"]
        }
        incr position
    }
    incr position
    expect $tokens $position "\{"
    incr position
    set attributes [dict create]
    set children {}
    while {[lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        if {$name eq ""} {
            return -code error "Liberty ends inside group $type"
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [string trim [lindex $tokens [expr {$position + 2}]] \"]
            expect $tokens [expr {$position + 3}] ";"
            dict set attributes $name $value
            incr position 4
        } elseif {$next eq "("} {
            # a complex attribute ends in a semicolon, a group opens a body
            set scan [expr {$position + 2}]
            set values {}
            while {[lindex $tokens $scan] ne ")"} {
                if {[lindex $tokens $scan] eq ""} {
                    return -code error "Liberty ends inside $name"
                }
                if {[lindex $tokens $scan] ne ","} {
                    lappend values [string trim [lindex $tokens $scan] \"]
                }
                incr scan
            }
            set after [lindex $tokens [expr {$scan + 1}]]
            if {$after eq "\{"} {
                set child [group $tokens $position]
                lappend children [lrange $child 0 3]
                set position [lindex $child 4]
            } else {
                if {$after eq ";"} {
                    incr scan
                }
                dict set attributes $name $values
                set position [expr {$scan + 1}]
            }
        } else {
            return -code error "unexpected '$next' after '$name' in group $type"
        }
    }
    return [list $type $arguments $attributes $children [expr {$position + 1}]]
}

proc libread::expect {tokens position token} {
    if {[lindex $tokens $position] ne $token} {
        return -code error "expected '$token', found '[lindex $tokens $position]'"
    }
}

proc libread::read_file {path} {
    if {![file readable $path]} {
        return -code error "no Liberty file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tokens [tokens $text]
    if {[lindex $tokens 0] ne "library"} {
        return -code error "$path does not start with a library group"
    }
    set library [group $tokens 0]
    if {[lindex $library 4] != [llength $tokens]} {
        return -code error "$path has text after its library group"
    }
    return [lrange $library 0 3]
}

# A Liberty file that must be characterised at the named operating
# conditions, so that one corner's file is never read for another.
proc libread::read_corner {path corner} {
    set library [read_file $path]
    set conditions [attribute $library default_operating_conditions]
    if {$conditions ne $corner} {
        return -code error "$path is characterised at $conditions, not $corner"
    }
    return $library
}

# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------

proc libread::children {group type {argument *}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type && [string match $argument [lindex $child 1 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc libread::one {group type {argument *}} {
    set found [children $group $type $argument]
    if {[llength $found] != 1} {
        return -code error "expected one $type ($argument), found [llength $found]"
    }
    return [lindex $found 0]
}

proc libread::attribute {group name} {
    set attributes [lindex $group 2]
    if {![dict exists $attributes $name]} {
        return -code error "[lindex $group 0] ([lindex $group 1]) has no $name"
    }
    return [dict get $attributes $name]
}

# The timing group of a pin with the given related pin and type.
proc libread::timing {library cell pin related type} {
    set cell_group [one $library cell $cell]
    set pin_group [one $cell_group pin $pin]
    foreach timing [children $pin_group timing] {
        set attributes [lindex $timing 2]
        if {[dict exists $attributes related_pin] && [dict get $attributes related_pin] eq $related
                && [dict exists $attributes timing_type] && [dict get $attributes timing_type] eq $type} {
            return $timing
        }
    }
    return -code error "$cell/$pin has no $type timing on $related"
}

# Edge on which a flip-flop cell captures, from its ff group: rising for
# clocked_on "PC", falling for "!PC" or "PC'".
proc libread::capture_edge {library cell} {
    set flop [one [one $library cell $cell] ff]
    set clock [string map {" " ""} [attribute $flop clocked_on]]
    switch -- $clock {
        PC {return rising}
        !PC - PC' {return falling}
    }
    return -code error "$cell is clocked on '$clock', not on an edge of PC"
}

# Value of a table at exact index points.
proc libread::lookup {timing table first second} {
    lassign [grid $timing $table] index_1 index_2 values
    set row [position $index_1 $first]
    set column [position $index_2 $second]
    return [lindex $values $row $column]
}

proc libread::position {points value} {
    set index 0
    foreach point $points {
        if {[string is double -strict $point] && abs($point - $value) < 1e-9} {
            return $index
        }
        incr index
    }
    return -code error "no index point $value in {$points}"
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# Bilinear value of a table at a point inside its index range. A point past
# either end of an index is an error, because a Liberty table says nothing
# there and a straight-line guess would pass for characterised data.
proc libread::interpolate {timing table first second} {
    lassign [grid $timing $table] index_1 index_2 grid
    lassign [bracket $table index_1 $index_1 $first] row_low row_high row_share
    lassign [bracket $table index_2 $index_2 $second] column_low column_high column_share
    set low_low   [lindex $grid $row_low $column_low]
    set low_high  [lindex $grid $row_low $column_high]
    set high_low  [lindex $grid $row_high $column_low]
    set high_high [lindex $grid $row_high $column_high]
    return [expr {(1.0 - $row_share) * ((1.0 - $column_share) * $low_low + $column_share * $low_high)
                  + $row_share * ((1.0 - $column_share) * $high_low + $column_share * $high_high)}]
}

# Index points and values of a table, every value a number and every row
# as long as index_2, as {index_1 index_2 rows}
proc libread::grid {timing table} {
    set group [one $timing $table]
    set index_1 [index_points $table index_1 [attribute $group index_1]]
    set index_2 [index_points $table index_2 [attribute $group index_2]]
    set rows [attribute $group values]
    if {[llength $rows] != [llength $index_1]} {
        return -code error "$table has [llength $rows] rows for [llength $index_1] index points"
    }
    set grid {}
    foreach row $rows {
        set line [lsearch -all -inline -not [split $row ", "] {}]
        if {[llength $line] != [llength $index_2]} {
            return -code error "$table has a row of [llength $line] values for [llength $index_2] index points"
        }
        foreach value $line {
            if {![number $value]} {
                return -code error "$table holds '$value'"
            }
        }
        lappend grid $line
    }
    return [list $index_1 $index_2 $grid]
}

# Index points of a table as numbers in strictly ascending order
proc libread::index_points {table name text} {
    set points [lsearch -all -inline -not [split [join $text] ", "] {}]
    if {[llength $points] == 0} {
        return -code error "$table $name holds no points"
    }
    set previous ""
    foreach point $points {
        if {![number $point]} {
            return -code error "$table $name holds '$point'"
        }
        if {$previous ne "" && $point <= $previous} {
            return -code error "$table $name is not ascending at $point"
        }
        set previous $point
    }
    return $points
}

# Neighbouring positions of value in ascending points and its share of the
# way from the lower to the upper, as {low high share}. A value within 1e-9 of
# a point takes that point alone, so grid points give the table's own value.
proc libread::bracket {table name points value} {
    if {![number $value]} {
        return -code error "$table $name point '$value' is not a number"
    }
    set last [expr {[llength $points] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        if {abs([lindex $points $i] - $value) < 1e-9} {
            return [list $i $i 0.0]
        }
    }
    if {$value < [lindex $points 0] || $value > [lindex $points $last]} {
        return -code error "$table $name point $value outside [lindex $points 0] to [lindex $points $last]"
    }
    set low [lsearch -sorted -real -bisect $points $value]
    set high [expr {$low + 1}]
    set from [lindex $points $low]
    set to [lindex $points $high]
    return [list $low $high [expr {($value - $from) / ($to - $from)}]]
}

# A finite decimal number; Tcl's own test also takes nan and inf.
proc libread::number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}
