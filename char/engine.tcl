# ------------------------------------------------------------------------------
# engine.tcl               ngspice decks, worker pool and searches
# ------------------------------------------------------------------------------

# The kit's .spiceinit names its files through PDK, which the caller's
# environment may set to another kit.
set ::env(PDK) ihp-sg13g2

namespace eval char {
    variable corners {
        typ_1p20V_25C   {process tt vdd 1.20 temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
        fast_1p32V_m40C {process ff vdd 1.32 temp -40}
    }

    # 10 to 90% time of the rising half of a sine, as a share of its period
    # (0.2952)
    variable sine_share [expr {asin(0.8) / acos(-1)}]

    # normalized voltages of the pc_sine driver waveform
    variable levels {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
                     0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1}

    variable workers 1
    variable running 0
    variable queue   {}
    variable runs    0
    variable limit   500
    variable cpu     0.0
    variable failure ""
    variable rundir  ""
    variable netlist ""
    variable corner  ""
    variable ngspice ngspice
    variable count   0
    variable active  0
    variable waiting 0
    variable watch_armed 0

    # A run's output goes to its file, so its pipe shows only its end; more
    # readable events than this mean a loop that never reads the end.
    variable event_limit 1000
    variable events
    array set events {}
    variable groups
    array set groups {count 0}
}

# An error inside a task stops the whole run instead of hanging it.
proc char::background_error {message options} {
    fail task $message
}
interp bgerror {} char::background_error

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# Time from the start of a rising half sine to normalized level n, for a
# 10 to 90% transition of t_ns.
proc char::sine_time {transition level} {
    variable sine_share
    set half [expr {$transition / $sine_share / 2.0}]
    set pi [expr {acos(-1)}]
    return [expr {$half * acos(1.0 - 2.0 * $level) / $pi}]
}

proc char::period {transition} {
    variable sine_share
    return [expr {$transition / $sine_share}]
}

# Points of one half sine edge from start, as {time volts ...} in ns and V.
proc char::edge_points {start transition vdd rising} {
    variable levels
    set points {}
    foreach level $levels {
        set time [expr {$start + [sine_time $transition $level]}]
        set volts [expr {$rising ? $level * $vdd : (1.0 - $level) * $vdd}]
        lappend points $time $volts
    }
    return $points
}

# PWL text from a flat list of ns and V pairs; the source holds its last value.
proc char::pwl {points} {
    set text "pwl("
    foreach {time volts} $points {
        append text [format "%.6gn %.6g " $time $volts]
    }
    return "[string trimright $text])"
}

# A data ramp whose 10 to 90% time is slew, centred on t50.
proc char::ramp_points {t50 slew from to} {
    set full [expr {$slew / 0.8}]
    return [list [expr {$t50 - $full / 2}] $from [expr {$t50 + $full / 2}] $to]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc char::header {title} {
    variable corners
    variable corner
    variable netlist
    set spec [dict get $corners $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set text "* $title at $corner\n"
    append text ".lib $models mos_[dict get $spec process]\n"
    append text ".include [file normalize $netlist]\n"
    append text ".temp [dict get $spec temp]\n"
    append text ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17\n"
    return $text
}

# Control block: one transient, then each measurement echoed as "vires NAME
# VALUE" so that a failed one shows as an empty value.
proc char::control {step stop measures} {
    set text ".control\nset num_threads=1\n"
    append text "tran [format %.4gn $step] [format %.6gn $stop]\n"
    set names {}
    foreach measure $measures {
        append text "meas tran $measure\n"
        lappend names [lindex $measure 0]
    }
    foreach name $names {
        append text "echo \"vires $name \$&$name\"\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Figures printed by one run. Every expected name must be there as a number;
# others may print nothing (a trial whose output never crossed) and are left
# out, but a garbled value is an error.
proc char::parse {log expected} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^vires (\S+) ?(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {$value eq "" && $name ni $expected} {
                continue
            }
            if {![number $value]} {
                return -code error "$name printed no figure"
            }
            dict set figures $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            return -code error "$name is missing"
        }
    }
    return $figures
}

# A finite decimal number; Tcl's own test also takes nan and inf.
proc char::number {value} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value
}

# ------------------------------------------------------------------------------
# Worker pool
# ------------------------------------------------------------------------------

# Called from a coroutine: writes the deck into its own folder, queues it and
# returns its figures once a worker has run it.
proc char::run {name text expected {aborts fail}} {
    variable runs
    variable limit
    variable rundir
    incr runs
    if {$runs > $limit} {
        fail $name "run count above the bound of $limit"
        return -code error "run count above the bound of $limit"
    }
    set folder [file join $rundir $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel

    # the kit's .spiceinit loads the compact models
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    variable queue
    lappend queue [list $name $folder $expected [info coroutine] $aborts]
    after 0 char::dispatch
    return [yield]
}

# The shell writes the CPU time of its child next to the run's output.
proc char::dispatch {} {
    variable queue
    variable running
    variable workers
    variable ngspice
    variable events
    while {$running < $workers && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job name folder expected coroutine aborts
        set script "cd '$folder' || exit 1; $ngspice -b deck.sp > run.txt 2>&1; status=\$?; times > cpu.txt; exit \$status"
        set channel [open |[list sh -c $script] r]
        fconfigure $channel -blocking 0
        incr running
        set events($channel) 0
        fileevent $channel readable [list char::finished $channel $job]
    }
}

proc char::finished {channel job} {
    variable running
    variable events
    variable event_limit
    lassign $job name folder expected coroutine aborts
    if {![eof $channel]} {
        read $channel
        if {[incr events($channel)] > $event_limit} {
            fileevent $channel readable {}
            catch {close $channel}
            unset events($channel)
            incr running -1
            fail $name "its pipe stayed readable for $event_limit events without an end"
        }
        return
    }
    unset -nocomplain events($channel)
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    watch_later
    set log ""
    catch {
        set file [open [file join $folder run.txt] r]
        set log [read $file]
        close $file
    }
    if {$status} {
        fail $name "ngspice failed: [string range $message 0 200]"
        return
    }
    if {[catch {add_cpu [file join $folder cpu.txt]} message]} {
        fail $name $message
        return
    }
    # ngspice reports an aborted transient without an error status; a
    # caller that retries with other solver settings may ask to be told
    if {[regexp -line {^.*(simulation\(s\) aborted|Timestep too small).*$} $log line]} {
        if {$aborts eq "report"} {
            after 0 [list $coroutine [dict create aborted [string trim $line]]]
            after 0 char::dispatch
            return
        }
        fail $name "ngspice: [string trim $line]"
        return
    }

    # a failed measure, and a later one that reads its empty result, are
    # judged by parse; any other error voids the run
    foreach line [regexp -all -inline -line {^(?:Error|error).*$} $log] {
        if {![regexp {measure|no such variable|RHS "" invalid} $line]} {
            fail $name "ngspice: $line"
            return
        }
    }
    if {[catch {parse $log $expected} figures]} {
        fail $name $figures
        return
    }
    after 0 [list $coroutine $figures]
    after 0 char::dispatch
}

# Adds the child's user and system time from the shell's `times`
proc char::add_cpu {path} {
    variable cpu
    if {[catch {open $path r} channel]} {
        return -code error "no CPU time: $channel"
    }
    set text [read $channel]
    close $channel
    set pattern {^\d+m[\d.]+s \d+m[\d.]+s\n(\d+)m([\d.]+)s (\d+)m([\d.]+)s\n?$}
    if {![regexp $pattern $text -> user_minutes user_seconds system_minutes system_seconds]} {
        return -code error "unreadable CPU time '[string trim $text]'"
    }
    set cpu [expr {$cpu + 60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
}

proc char::fail {name reason} {
    stop "deck $name: $reason"
}

# The first reason stands; the wait of run_all ends.
proc char::stop {reason} {
    variable failure
    if {$failure eq ""} {
        set failure $reason
    }
    set ::char::done 1
}

# Runs a script in a coroutine of its own.
proc char::spawn {script} {
    variable count
    incr count
    coroutine ::char::task$count apply [list {} "$script; char::retire"]
    watch_later
}

proc char::retire {} {
    variable active
    incr active -1
    if {$active == 0} {
        set ::char::done 1
    }
    watch_later
}

# Runs scripts side by side from inside a task and returns their results,
# in order, once every one has finished.
proc char::together {scripts} {
    variable active
    variable groups
    if {[llength $scripts] == 0} {
        return {}
    }
    set group [incr groups(count)]
    set groups($group,parent) [info coroutine]
    set groups($group,left) [llength $scripts]
    set index 0
    foreach script $scripts {
        incr active
        after 0 [list char::spawn [list char::member $group $index $script]]
        incr index
    }
    return [yield]
}

proc char::member {group index script} {
    variable groups
    set groups($group,$index) [uplevel #0 $script]
    if {[incr groups($group,left) -1] > 0} {
        return
    }
    set results {}
    for {set member 0} {[info exists groups($group,$member)]} {incr member} {
        lappend results $groups($group,$member)
        unset groups($group,$member)
    }
    after 0 [list $groups($group,parent) $results]
    unset groups($group,parent) groups($group,left)
}

# Once the event loop is idle, with no run going, none queued and no event
# pending, nothing can wake it again. A wait that is not over then is a
# stall, so it fails at once instead of hanging. Tcl reports a task's error
# from an idle handler too, so the watch looks twice, and that report
# comes first.
proc char::watch_later {} {
    variable waiting
    variable watch_armed
    if {$waiting && !$watch_armed} {
        set watch_armed 1
        after idle char::watch 1
    }
}

proc char::watch {look} {
    variable waiting
    variable watch_armed
    variable running
    variable queue
    if {!$waiting || $running > 0 || [llength $queue] > 0 || [llength [after info]] > 0} {
        set watch_armed 0
        return
    }
    if {$look == 1} {
        after idle char::watch 2
        return
    }
    set watch_armed 0
    stop "the tasks stopped without finishing"
}

# Starts every task and waits for all of them, or for the first failure.
proc char::run_all {scripts} {
    variable active
    variable failure
    variable waiting
    set failure ""
    set active [llength $scripts]
    if {$active == 0} {
        return
    }
    foreach script $scripts {
        after 0 [list char::spawn $script]
    }
    set waiting 1
    try {
        vwait ::char::done
    } finally {
        set waiting 0
    }
    if {$failure ne ""} {
        return -code error $failure
    }
}

# A figure rounded up at decimals, so that rounding never leaves a constraint
# on the failing side of its search's passing bound, nor a value just above
# a maximum on the maximum itself
proc char::rounded_up {value {decimals 5}} {
    set scale [expr {10.0 ** $decimals}]
    return [expr {ceil($value * $scale - 1e-6) / $scale + 0.0}]
}

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

# Galloping search on a pass or fail trial, in whole resolution steps from
# seed. direction (+1 or -1) is the way in which the trial gets easier. The
# first move is first steps and each further move doubles, until the trial
# changes; the last interval is then halved down to one step. known, where
# given, is the trial's outcome at the seed. Returns the passing offset, one
# step from a failing one.
proc char::gallop {trial seed direction resolution first {known ""} {steps 40}} {
    if {$direction != 1 && $direction != -1} {
        return -code error "direction must be 1 or -1, not $direction"
    }
    if {![string is entier -strict $first] || $first < 1} {
        return -code error "first move must be a whole number of steps, not $first"
    }
    set at [list apply {{seed direction resolution k} {
        expr {$seed + $direction * $resolution * $k}
    }} $seed $direction $resolution]
    set count 0
    if {$known eq ""} {
        set passed [{*}$trial $seed]
        incr count
    } else {
        set passed $known
    }

    # move until the outcome changes
    set move $first
    if {$passed} {
        set pass 0
        while {[{*}$trial [{*}$at [set fail [expr {$pass - $move}]]]]} {
            set pass $fail
            set move [expr {2 * $move}]
            if {[incr count] > $steps} {
                return -code error "no failing point found"
            }
        }
    } else {
        set fail 0
        while {![{*}$trial [{*}$at [set pass [expr {$fail + $move}]]]]} {
            set fail $pass
            set move [expr {2 * $move}]
            if {[incr count] > $steps} {
                return -code error "no passing point found"
            }
        }
    }
    incr count

    # halve to one step
    while {$pass - $fail > 1 || $fail - $pass > 1} {
        set middle [expr {($pass + $fail) / 2}]
        if {[{*}$trial [{*}$at $middle]]} {
            set pass $middle
        } else {
            set fail $middle
        }
        if {[incr count] > $steps} {
            return -code error "search did not close"
        }
    }
    return [{*}$at $pass]
}
