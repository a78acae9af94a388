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

if {[llength $failures] > 0} {
    foreach failure $failures {
        lassign $failure check _ corner
        report_checks -corner $corner -path_delay [dict get {setup max hold min} $check] \
            -fields {slew cap} -digits 3
    }
    block_fail "negative slack: [join $failures {, }]"
}
puts "sta: PASS"
exit 0
