# ------------------------------------------------------------------------------
# sta.tcl                  Setup and hold of the routed block
# ------------------------------------------------------------------------------

set block_tool sta
source [file join [file dirname [file normalize [info script]]] load.tcl]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# Slacks are judged as printed, on a 1 fs grid, since OpenSTA computes in
# single precision.
set failures {}
set worst {}
puts [format "sta: %-8s %12s %12s" corner "setup (ns)" "hold (ns)"]
foreach corner $corner_names {
    set row {}
    foreach {check kind} {setup max hold min} {
        # A later search frees the path ends, so their pins are named at once
        set ends [find_timing_paths -corner $corner -path_delay $kind \
            -group_path_count 1 -sort_by_slack]
        if {[llength $ends] == 0} {
            block_fail "no $check path is timed at $corner"
        }
        set path [lindex $ends 0]
        set from [get_full_name [get_property $path startpoint]]
        set to   [get_full_name [get_property $path endpoint]]

        set slack [worst_slack -corner $corner -$kind]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            block_fail "no $check path is timed at $corner"
        }
        set slack [format %.6f $slack]
        if {$slack < 0} {
            lappend failures "$check at $corner"
        }
        lappend row $slack

        # The first corner in the table keeps a tie
        if {![dict exists $worst $check] || $slack < [lindex [dict get $worst $check] 0]} {
            dict set worst $check [list $slack $corner $from $to]
        }
    }
    puts [format "sta: %-8s %12s %12s" $corner {*}$row]
}

dict for {check found} $worst {
    lassign $found slack corner from to
    puts [format "sta: worst %-5s %12s at %s, %s to %s" $check $slack $corner $from $to]
}

# ------------------------------------------------------------------------------
# Slack by capturing cell
# ------------------------------------------------------------------------------

# VIRES flip-flops and their data inputs
set flops [get_cells -quiet -filter "ref_name =~ *terf_*" *]
if {[llength $flops] == 0} {
    block_fail "$top has no VIRES flip-flop"
}
set flop_cells [lsort -unique [lmap inst $flops {get_property $inst ref_name}]]

puts [format "sta: %-8s %-8s %12s %12s  %s" capture corner "setup (ns)" "hold (ns)" "setup path, hold path"]
foreach cell $flop_cells {
    set data_pins [get_pins -of_objects [get_cells -filter "ref_name == $cell" *] \
        -filter "direction == input && is_register_clock == 0"]
    foreach corner $corner_names {
        set row {}
        set named {}
        foreach kind {max min} {
            set ends [find_timing_paths -corner $corner -path_delay $kind -to $data_pins \
                -group_path_count 1 -sort_by_slack]
            if {[llength $ends] == 0} {
                block_fail "no [dict get {max setup min hold} $kind] path into $cell is timed at $corner"
            }
            set path [lindex $ends 0]
            lappend row [format %.6f [get_property $path slack]]
            lappend named "[get_full_name [get_property $path startpoint]] to\
                [get_full_name [get_property $path endpoint]]"
        }
        puts [format "sta: %-8s %-8s %12s %12s  %s" $cell $corner {*}$row [join $named {, }]]
    }
}

# ------------------------------------------------------------------------------
# Two-phase rule
# ------------------------------------------------------------------------------

# Each flip-flop input must be launched on the PC edge opposite to the one
# that captures it, so that it is still while its flip-flop is transparent.
# Hold slack alone does not show this, because a long enough path on the same
# edge also meets hold.
proc clock_edges {from to} {
    sta::redirect_string_begin
    report_checks -from $from -to $to -path_delay max -format json
    set report [sta::redirect_string_end]
    if {![regexp {"source_clock_edge": "(rise|fall)"} $report -> launch]
        || ![regexp {"target_clock_edge": "(rise|fall)"} $report -> capture]} {
        block_fail "two-phase: no timed path from [get_full_name $from] to [get_full_name $to]"
    }
    return [list $launch $capture]
}

set data_pins [get_pins -of_objects $flops -filter "direction == input && is_register_clock == 0"]
set launches 0
set same_edge {}
foreach pin $data_pins {
    foreach start [get_fanin -to $pin -startpoints_only -flat] {
        lassign [clock_edges $start $pin] launch capture
        incr launches
        if {$launch eq $capture} {
            lappend same_edge "[get_full_name $start] to [get_full_name $pin] on the $launch edge"
        }
    }
}
if {[llength $same_edge] > 0} {
    foreach path $same_edge {
        puts "sta: launched and captured on one edge: $path"
    }
    block_fail "two-phase: [llength $same_edge] of $launches launch points share the capturing PC edge"
}
puts "sta: two-phase: [llength $data_pins] flip-flop inputs, $launches launch points, each on the other PC edge"

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# A negative slack listed in signoff/pending as block:sta:CHECK_CORNER is
# printed and does not fail the check; a listed row whose slack is met does,
# so that the row is removed once it holds.
set pending_path [block_setting BLOCK_PENDING [file join $repo signoff pending]]
if {![file readable $pending_path]} {
    block_fail "cannot read $pending_path"
}
set channel [open $pending_path r]
set listed [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^block:sta:(setup|hold)_(\S+)\s+(.+)$} $line -> check corner reason]} {
        if {$corner ni $corner_names} {
            block_fail "$pending_path lists block:sta:${check}_$corner, a corner that is not timed"
        }
        dict set listed "$check at $corner" [string trim $reason]
    }
}
close $channel

set unlisted {}
foreach failure $failures {
    if {[dict exists $listed $failure]} {
        puts "sta: listed miss: $failure ([dict get $listed $failure])"
    } else {
        lappend unlisted $failure
    }
}
set stale {}
dict for {failure reason} $listed {
    if {$failure ni $failures} {
        lappend stale $failure
    }
}

if {[llength $unlisted] > 0} {
    foreach failure $unlisted {
        lassign $failure check _ corner
        report_checks -corner $corner -path_delay [dict get {setup max hold min} $check] \
            -fields {slew cap} -digits 3
    }
    block_fail "negative slack: [join $unlisted {, }]"
}
if {[llength $stale] > 0} {
    block_fail "listed in $pending_path but met: [join $stale {, }]"
}
puts [expr {[llength $failures] ? "sta: OPEN, every miss listed" : "sta: PASS"}]
exit 0
