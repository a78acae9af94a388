# ------------------------------------------------------------------------------
# stage.tcl                Kit stage into a flip-flop input against ngspice
# ------------------------------------------------------------------------------

set block_tool stage
source [file join [file dirname [file normalize [info script]]] load.tcl]

# The kit's .spiceinit names its files through PDK, which the caller's
# environment may set to another kit.
set ::env(PDK) ihp-sg13g2

# Allowed relative difference, well inside a factor of 2
set tolerance 0.20

set rundir    [block_setting BLOCK_STAGE_DIR [file join $repo build block stage]]
set extracted [block_setting BLOCK_EXTRACTED [file join $repo build extracted]]
set kit_spice [file join $::env(PDK_ROOT) $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set models    [file join $::env(PDK_ROOT) $kit libs.tech ngspice models cornerMOSlv.lib]
set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]

# Corner  process  VDD   temperature
set conditions {
    slow  ss  1.08  125
    typ   tt  1.20  25
    fast  ff  1.32  -40
}

foreach path [list $kit_spice $models $spiceinit] {
    if {![file readable $path]} {
        block_fail "cannot read $path"
    }
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

# The flip-flop input with the least hold slack among those driven by a kit
# cell with one input, so that no side input needs a state. The net's other
# loads, where it has any, are lumped in ngspice as the capacitance that
# OpenSTA gives them.
set chosen ""
set flops [get_cells -quiet -filter "ref_name =~ *terf_*" *]
foreach pin [get_pins -quiet -of_objects $flops -filter "direction == input && is_register_clock == 0"] {
    set net [get_nets -of_objects $pin]
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $driver] != 1} {
        continue
    }
    set driver_inst [get_cells -of_objects $driver]
    if {![string match sg13g2_* [get_property $driver_inst ref_name]]} {
        continue
    }
    set inputs [get_pins -of_objects $driver_inst -filter "direction == input"]
    if {[llength $inputs] != 1} {
        continue
    }
    set slack [get_property $pin slack_min]
    if {$chosen eq "" || $slack < [lindex $chosen 0]} {
        set chosen [list $slack $pin $driver [lindex $inputs 0] [get_full_name $net] [expr {[llength $loads] - 1}]]
    }
}
if {$chosen eq ""} {
    block_fail "no flip-flop input is driven by a one-input kit cell"
}
lassign $chosen hold_slack d_pin out_pin in_pin net_name other_loads
set d_name    [get_full_name $d_pin]
set out_name  [get_full_name $out_pin]
set in_name   [get_full_name $in_pin]
set cell      [get_property [get_cells -of_objects $out_pin] ref_name]
set load_cell [get_property [get_cells -of_objects $d_pin] ref_name]
set load_port [lindex [split $d_name /] end]

# The load's PC rests at the level that keeps it opaque, low for a cell that
# captures on the rising edge and high for one that captures on the falling
# edge, as the Liberty states it.
sta::redirect_string_begin
report_checks -path_delay min -to $d_name -format json
set report [sta::redirect_string_end]
if {![regexp {"startpoint": "([^"]+)"} $report -> launch_point]
    || ![regexp {"source_clock_edge": "(rise|fall)"} $report -> launch_edge]
    || ![regexp {"target_clock_edge": "(rise|fall)"} $report -> capture_edge]} {
    block_fail "no timed path into $d_name"
}

set load_spice [file join $extracted $load_cell.spice]
if {![file readable $load_spice]} {
    block_fail "cannot read $load_spice"
}
set channel [open $load_spice r]
set text [read $channel]
close $channel
if {![regexp -line -nocase "^\\.subckt $load_cell (.*)$" $text -> load_ports]} {
    block_fail "$load_spice has no subcircuit $load_cell"
}

# Ports of the kit cell's subcircuit, in order
set channel [open $kit_spice r]
set text [read $channel]
close $channel
if {![regexp -line -nocase "^\\.subckt $cell (.*)$" $text -> ports]} {
    block_fail "$kit_spice has no subcircuit $cell"
}
set in_port  [lindex [split $in_name /] end]
set out_port [lindex [split $out_name /] end]

set edge_names {rise rising fall falling}
puts [format "stage: %s (%s) %s to %s, into %s (%s), hold slack %.3f ns, %d other loads" \
    [get_full_name [get_cells -of_objects $out_pin]] $cell $in_port $out_port $d_name \
    $load_cell $hold_slack $other_loads]
puts [format "stage: min path from %s on the %s PC edge, captured on the %s edge" \
    $launch_point [dict get $edge_names $launch_edge] [dict get $edge_names $capture_edge]]

# ------------------------------------------------------------------------------
# OpenSTA figures
# ------------------------------------------------------------------------------

# Cap, slew, delay and time of each pin of the min path, with its edge
proc stage_points {corner d_name} {
    sta::redirect_string_begin
    report_checks -path_delay min -corner $corner -to $d_name \
        -fields {slew cap input_pins} -digits 6
    set report [sta::redirect_string_end]
    set points {}
    foreach line [split $report \n] {
        set tokens [regexp -all -inline {\S+} $line]
        set edge [lsearch -regexp $tokens {^[v^]$}]
        if {$edge < 3 || [llength $tokens] != $edge + 3} {
            continue
        }
        set numbers [lrange $tokens 0 [expr {$edge - 1}]]
        set pin [lindex $tokens [expr {$edge + 1}]]
        dict set points $pin [dict create \
            edge  [expr {[lindex $tokens $edge] eq "^" ? "rise" : "fall"}] \
            cap   [expr {[llength $numbers] == 4 ? [lindex $numbers 0] : ""}] \
            slew  [lindex $numbers end-2] \
            time  [lindex $numbers end]]
        if {$pin eq $d_name} {
            break
        }
    }
    return $points
}

# OpenSTA's capacitance of one load pin at a corner, in pF, from its net
# report; a range of rise and fall values gives its larger end
proc load_pin_cap {corner net_name pin_name} {
    sta::redirect_string_begin
    report_net -corner $corner -digits 6 $net_name
    set report [sta::redirect_string_end]
    set pattern "^ *[string map {/ \\/ [ \\[ ] \\]} $pin_name] input \\(\\S+\\) (\\S+)\$"
    if {![regexp -line $pattern $report -> value]} {
        block_fail "the $corner report of $net_name has no capacitance of $pin_name"
    }
    set value [lindex [split $value -] end]
    if {![string is double -strict $value]} {
        block_fail "the $corner report of $net_name gives $pin_name '$value'"
    }
    return $value
}

# Total capacitance of one net in the routed SPEF, in pF
proc wire_cap {spef net_name} {
    set channel [open $spef r]
    set text [read $channel]
    close $channel
    set key $net_name
    foreach {line index name} [regexp -all -inline -line {^\*(\d+) (\S+)$} $text] {
        if {[string map {\\ {}} $name] eq $net_name} {
            set key "*$index"
            break
        }
    }
    set pattern "^\\*D_NET [string map {* \\* [ \\[ ] \\]} $key] (\\S+)"
    if {![regexp -line $pattern $text -> cap] || ![string is double -strict $cap]} {
        block_fail "$spef has no capacitance of $net_name"
    }
    return $cap
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

proc stage_deck {corner vdd process temperature cell ports in_port out_port
                 in_edge slew_in out_edge wire {others 0.0}} {
    global models kit_spice load_cell load_spice load_ports load_port capture_edge
    set connections {}
    foreach port $ports {
        switch -- [string toupper $port] [list \
            [string toupper $in_port]  {lappend connections in} \
            [string toupper $out_port] {lappend connections out} \
            VDD {lappend connections vdd} \
            VSS {lappend connections 0} \
            default {block_fail "$cell has a port $port that the stage does not drive"}]
    }

    # A straight ramp whose 20 to 80% time is the kit's slew at the input
    set full [expr {$slew_in / 0.6}]
    set start 1.0
    lassign [expr {$in_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    set half [expr {$vdd / 2.0}]
    set in_cross [expr {$in_edge eq "rise" ? "rise=1" : "fall=1"}]
    set out_cross [expr {$out_edge eq "rise" ? "rise=1" : "fall=1"}]

    # The load's other outputs float on nodes of their own
    set load_connections {}
    foreach port $load_ports {
        switch -- [string toupper $port] [list \
            [string toupper $load_port] {lappend load_connections out} \
            PC  {lappend load_connections pc} \
            VDD {lappend load_connections vdd} \
            VSS {lappend load_connections 0} \
            default {lappend load_connections load_[string tolower $port]}]
    }
    set pc_level [expr {$capture_edge eq "rise" ? 0 : $vdd}]

    set text "* $cell $in_port to $out_port into $load_cell $load_port at $corner\n"
    append text ".lib $models mos_$process\n"
    append text ".include $kit_spice\n"
    append text ".include $load_spice\n"
    append text ".temp $temperature\n"
    append text ".option method=gear reltol=1e-4\n"
    append text "vdd vdd 0 $vdd\n"
    append text "vpc pc 0 $pc_level\n"
    append text [format "vin in 0 pwl(0 %g %.6gn %g %.6gn %g)\n" \
        $from $start $from [expr {$start + $full}] $to]
    append text "xstage [join $connections] $cell\n"
    append text "xload [join $load_connections] $load_cell\n"
    append text [format "cwire out 0 %.6gp\n" $wire]
    if {$others > 0} {
        append text [format "cothers out 0 %.6gp\n" $others]
    }
    append text ".control\nset num_threads=1\n"
    append text [format "tran 1p %.6gn\n" [expr {$start + $full + 5.0}]]
    append text "meas tran t_in when v(in)=$half $in_cross\n"
    foreach level {10 20 50 80 90} {
        append text [format "meas tran t_%d when v(out)=%.6g %s\n" \
            $level [expr {$vdd * $level / 100.0}] $out_cross]
    }
    foreach name {t_in t_10 t_20 t_50 t_80 t_90} {
        append text "echo \"stage $name \$&$name\"\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

proc run_spice {folder deck} {
    global spiceinit
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    file copy -force $spiceinit $folder
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b deck.sp > run.txt 2>&1"} message]} {
        block_fail "ngspice failed in $folder: $message"
    }
    set channel [open [file join $folder run.txt] r]
    set log [read $channel]
    close $channel
    set figures {}
    foreach name {t_in t_10 t_20 t_50 t_80 t_90} {
        if {![regexp -line "^stage $name (\\S+)\\s*$" $log -> value]
            || ![string is double -strict $value]} {
            block_fail "ngspice printed no $name in $folder"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set wire [wire_cap $spef $net_name]

set misses {}
puts [format "stage: %-6s %-20s %12s %12s %7s  %s" \
    corner figure "OpenSTA (ns)" "ngspice (ns)" ratio verdict]

foreach {corner process vdd temperature} $conditions {
    set points [stage_points $corner $d_name]
    foreach name [list $in_name $out_name $d_name] {
        if {![dict exists $points $name]} {
            block_fail "the $corner min path to $d_name does not pass $name"
        }
    }
    set in  [dict get $points $in_name]
    set out [dict get $points $out_name]
    set d   [dict get $points $d_name]

    # the other loads: OpenSTA's load less the wire and the flip-flop input
    set others 0.0
    if {$other_loads > 0} {
        set others [expr {[dict get $out cap] - $wire - [load_pin_cap $corner $net_name $d_name]}]
        if {$others <= 0} {
            block_fail [format "the other loads of $net_name come to %.3f fF at $corner" [expr {$others * 1000}]]
        }
    }
    puts [format "stage: %-6s input slew %.4f ns (20-80%%), load %.2f fF of which %.2f fF wire and %.2f fF other loads" \
        $corner [dict get $in slew] [expr {[dict get $out cap] * 1000}] [expr {$wire * 1000}] [expr {$others * 1000}]]

    set deck [stage_deck $corner $vdd $process $temperature $cell $ports $in_port $out_port \
        [dict get $in edge] [dict get $in slew] [dict get $out edge] $wire $others]
    set spice [run_spice [file join $rundir $corner] $deck]

    set figures [list \
        "delay $in_port-$out_port" \
            [expr {[dict get $out time] - [dict get $in time]}] \
            [expr {[dict get $spice t_50] - [dict get $spice t_in]}] \
        "slew $out_port 20-80%" \
            [dict get $out slew] \
            [expr {abs([dict get $spice t_80] - [dict get $spice t_20])}] \
        "slew D 10-90%" \
            [dict get $d slew] \
            [expr {abs([dict get $spice t_90] - [dict get $spice t_10])}]]

    foreach {figure sta_value spice_value} $figures {
        set ratio [expr {$spice_value / $sta_value}]
        set verdict [expr {abs($ratio - 1.0) <= $tolerance ? "agrees" : "MISS"}]
        if {$verdict ne "agrees"} {
            lappend misses "$figure at $corner"
        }
        puts [format "stage: %-6s %-20s %12.4f %12.4f %7.3f  %s" \
            $corner $figure $sta_value $spice_value $ratio $verdict]
    }
}

if {[llength $misses] > 0} {
    block_fail "ngspice differs by more than [expr {round($tolerance * 100)}]% in: [join $misses {, }]"
}
puts "stage: PASS"
exit 0
