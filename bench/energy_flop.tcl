#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# energy_flop.tcl          energy per cycle of a TERF cell and sg13g2_dfrbp_1
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. char engine.tcl]
source [file join $here .. char flipflop.tcl]
source [file join $here .. char libread.tcl]
source [file join $here energy.tcl]

namespace eval bench {
    # solver settings of the kit cell's runs, tried in this order: ngspice
    # stops some of them with a time step too small at a corner of the ideal
    # clock or data edges, and which setting does so changes with the corner
    # and the frequency
    variable square_settings {
        {reltol=1e-4 abstol=1e-12 method=gear} 2p
        {reltol=1e-5 abstol=1e-12 method=gear} 2p
        {reltol=1e-4 abstol=1e-12 method=gear} 1p
        {reltol=1e-6 abstol=1e-15}             1p
    }

    variable frequency  333.333333e6
    variable cycles     20
    variable settle     4
    variable clock_edge 0.1e-9

    # The tank is large so that the cell's draw, largest with a late D,
    # lowers its swing by only a few percent over the run; with 1 pF the
    # late run lost a tenth of its swing and its account read low. Its peaks
    # must stay within lock_limit of a period of the D pattern's.
    variable tank       10e-12
    variable lock_limit 0.02

    # PC pin capacitance of the cell's Liberty at the corner (F), which
    # loads the tank
    variable pc_capacitance ""

    # D of the "late" pattern changes this long after the capturing PC
    # midpoint (s), and probes names more vectors to save
    variable late_delay 0.35e-9
    variable probes     {}

    # capturing PC midpoint of each edge, in periods after the sine's trough
    variable capture {rising 0.25 falling 0.75}

    # cells the bench measures, with the characteriser's capture edges
    variable flops [dict keys $char::capture_edges]
}

# Time of a cell's capturing PC midpoint after the sine's trough (s); the
# kit cell captures on the rising edge of its clock
proc bench::capture_edge {cell period} {
    variable capture
    if {$cell eq "sg13g2_dfrbp_1"} {
        set edge rising
    } elseif {[dict exists $char::capture_edges $cell]} {
        set edge [dict get $char::capture_edges $cell]
    } else {
        return -code error "unknown cell '$cell'"
    }
    return [expr {[dict get $capture $edge] * $period}]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Cell on its own supply, D through one sg13g2_inv_1 and a sense source, each
# output into one sg13g2_inv_1 on a load supply. pattern is "0", "1",
# "toggle" or "late". A toggling D changes a quarter period before each
# capturing PC midpoint, at the troughs for a rising edge and at the peaks
# for a falling one. A late D changes late_delay after each capturing
# midpoint, in the half of PC where the cell must see no change. The tank
# starts at a PC peak, so its D pattern runs half a period later. circuit,
# when given, replaces the cell and its loads with instances of its own on
# the same nets, and cell then only sets the capture edge and the run's end.
proc bench::deck {name cell pattern pc_source {setting 0} {circuit ""}} {
    variable frequency
    variable cycles
    variable clock_edge
    variable late_delay
    variable probes
    global env
    set vdd $env(SIGNOFF_VDD)
    set period [expr {1.0 / $frequency}]
    set edge [capture_edge $cell $period]
    set kit [file join $::here .. build extracted]

    set text "* energy $name at $env(SIGNOFF_CORNER)\n.include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    foreach kit_cell {sg13g2_inv_1 sg13g2_dfrbp_1} {
        set path [file normalize [file join $kit $kit_cell.spice]]
        if {![file readable $path]} {
            return -code error "no extracted netlist of $kit_cell (make extracted)"
        }
        append text ".include $path\n"
    }
    append text "vcell vddc 0 $vdd\nvdrive vddd 0 $vdd\nvload vddl 0 $vdd\nvvss vss 0 0\n"

    # driver input, inverted by the driver
    set high [expr {$vdd}]
    switch -- $pattern {
        0 {append text "vin din 0 $high\n"}
        1 {append text "vin din 0 0\n"}
        toggle - late {
            set shift [expr {$pc_source eq "tank" ? $period / 2 : 0}]
            if {$pattern eq "late"} {
                set shift [expr {$shift + $edge + $late_delay}]
            } else {
                set shift [expr {$shift + $edge - $period / 4}]
            }
            set points [list 0 $high]
            set level 0
            for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
                set at [expr {$cycle * $period + $shift}]
                lappend points [expr {$at - 25e-12}] [expr {$level ? 0 : $high}] \
                               [expr {$at + 25e-12}] [expr {$level ? $high : 0}]
                set level [expr {!$level}]
            }
            append text "vin din 0 pwl([join $points])\n"
        }
        default {return -code error "unknown pattern $pattern"}
    }
    append text "xdrive dd din vddd vss sg13g2_inv_1\nvsense dd d 0\n"
    if {$circuit ne ""} {
        append text $circuit
    } else {
        append text "xloadq yq q vddl vss sg13g2_inv_1\nxloadqn yqn q_n vddl vss sg13g2_inv_1\n"
        switch -- $cell {
            pterf_1 - nterf_1 - pterf_2 {
                append text "xdut d pc q q_n vddc vss $cell\n"
            }
            pterfr_1 {
                # RESET_B held high
                append text "xdut d vddc pc q q_n vddc vss pterfr_1\n"
            }
            sg13g2_dfrbp_1 {
                append text "xdut q q_n pc d vddc vddc vss sg13g2_dfrbp_1\n"
            }
        }
    }

    # PC: an ideal sine, the LC tank, or the square clock of the kit cell
    switch -- $pc_source {
        sine {
            append text "vpc pc 0 sin([expr {$vdd / 2}] [expr {$vdd / 2}] $frequency 0 0 -90)\n"
            set saved "v(pc) i(vpc) i(vcell) v(d) i(vsense)"
            # a run of a falling-edge cell ends half a period later, so
            # that Q has as long after its last edge as after a rising one
            set analysis "tran 2p [stop_time [expr {$cycles + $edge / $period - 0.25}] $period] 0 2p"
            set tolerance "reltol=1e-5 abstol=1e-15"
        }
        tank {
            variable tank
            set inductance [coil]
            append text "vmid mid 0 [expr {$vdd / 2}]\nvcoil mid coil 0\n"
            append text "lpc coil pc $inductance ic=0\nctank pc 0 $tank\n.ic v(pc)=$vdd\n"
            set saved "v(pc) i(vmid) i(vcoil) i(vcell) v(d) i(vsense)"
            set analysis "tran 1p [expr {($cycles + 1) * $period}] 0 1p uic"
            set tolerance "reltol=1e-6 abstol=1e-15"
        }
        square {
            set ramp [expr {$clock_edge / 0.8}]
            set width [expr {$period / 2 - $ramp}]
            set delay [expr {$period / 4 - $ramp / 2}]
            # 1 ohm between the square source and the clock pin lets ngspice
            # settle the corners of the ideal edge; the energy is counted at
            # the pin
            append text "vpc source 0 pulse(0 $vdd $delay $ramp $ramp $width $period)\n"
            append text "rpc source pc 1\n"
            variable square_settings
            lassign [lrange $square_settings [expr {2 * $setting}] [expr {2 * $setting + 1}]] tolerance step
            set saved "v(pc) i(vpc) i(vcell) v(d) i(vsense)"
            set analysis "tran $step [stop_time $cycles $period] 0 $step"
        }
    }
    # the accounts subtract energies of similar size, so the solution is
    # held far tighter than the default; the tank account subtracts the
    # largest ones, and the kit cell's figures are twenty times larger
    append text ".option $tolerance vntol=1e-9\n"
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "$analysis\nwrdata wave.txt $saved [join $probes]\necho \"vires done 1\"\nquit\n.endc\n.end\n"
    return $text
}

# End of a transient, 20 ps past the last measured cycle on a round value.
# Runs of the late pattern that stopped exactly at the end of a cycle were
# aborted by ngspice on their last step (time step too small).
proc bench::stop_time {cycles period} {
    return [format %.6gn [expr {($cycles * $period + 20e-12) * 1e9}]]
}

# ------------------------------------------------------------------------------
# Accounts
# ------------------------------------------------------------------------------

# Supply integral over the measured cycles: the cell's VDD and the PC (or
# clock) source. Returns the energy per cycle and the PC energy delivered on
# rising and returned on falling halves (J).
proc bench::supply_account {wave} {
    variable frequency
    variable cycles
    variable settle
    set period [expr {1.0 / $frequency}]
    set times [energy::column $wave time]
    set start [expr {$settle * $period}]
    set stop [expr {$cycles * $period}]
    set cell [energy::integral $times [vdd_power $wave] $start $stop]
    set pc_power [energy::source_power $wave v(pc) i(vpc)]
    set pc [energy::integral $times $pc_power $start $stop]
    lassign [energy::halves $times $pc_power $period $settle $cycles] delivered falling
    set measured [expr {$cycles - $settle}]
    return [list [expr {($cell + $pc) / $measured}] $delivered [expr {-$falling}]]
}

# Net energy per cycle that the D driver delivers into the D pin over the
# supply integral's window (J). It is reported beside the cell's energy and
# is no part of it, since the driver runs from a supply of its own.
proc bench::d_pin_account {wave} {
    variable frequency
    variable cycles
    variable settle
    set period [expr {1.0 / $frequency}]
    set times [energy::column $wave time]
    set energy [energy::integral $times [d_power $wave] [expr {$settle * $period}] [expr {$cycles * $period}]]
    return [expr {$energy / ($cycles - $settle)}]
}

proc bench::vdd_power {wave} {
    global env
    set vdd $env(SIGNOFF_VDD)
    return [lmap i [energy::column $wave i(vcell)] {expr {-$vdd * $i}}]
}

# Power into the D pin, from the sense source in series with it
proc bench::d_power {wave} {
    return [energy::product [energy::column $wave v(d)] [energy::column $wave i(vsense)]]
}

# Resonant account between the PC peak that ends the settling cycles and the
# one 16 cycles later: VDD/2 times the net charge of the tank's source, less
# the rise of the tank's stored energy, plus the cell's VDD energy. At a
# peak the coil carries only the cell's PC current, which is not zero while
# D moves, so the coil's energy is counted with the capacitor's. A toggling
# D of nterf_1 changes at these peaks, and each change is still counted
# once, since the window spans whole periods of the two-cycle pattern.
proc bench::resonant_account {wave} {
    variable cycles
    variable settle
    variable tank
    global env
    set inductance [coil]
    set vdd $env(SIGNOFF_VDD)
    set times [energy::column $wave time]
    set pc [energy::column $wave v(pc)]
    set peaks [energy::peaks $times $pc [expr {0.75 * $vdd}]]
    set measured [expr {$cycles - $settle}]
    if {[llength $peaks] <= $settle + $measured} {
        return -code error "the tank made [llength $peaks] peaks, too few for $measured cycles"
    }
    set start [lindex $peaks $settle]
    set stop [lindex $peaks [expr {$settle + $measured}]]
    set charge [expr {-[energy::integral $times [energy::column $wave i(vmid)] $start $stop]}]
    set first [energy::value_at $times $pc $start]
    set last [energy::value_at $times $pc $stop]
    set current [energy::column $wave i(vcoil)]
    set first_current [energy::value_at $times $current $start]
    set last_current [energy::value_at $times $current $stop]
    set stored_rise [expr {0.5 * $tank * ($last * $last - $first * $first)
                           + 0.5 * $inductance * ($last_current * $last_current - $first_current * $first_current)}]
    set cell [energy::integral $times [vdd_power $wave] $start $stop]
    return [expr {($vdd / 2.0 * $charge - $stored_rise + $cell) / $measured}]
}

# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

# Coil that resonates with a capacitance at a frequency (H)
proc bench::coil_inductance {frequency capacitance} {
    if {![char::number $frequency] || $frequency <= 0 || ![char::number $capacitance] || $capacitance <= 0} {
        return -code error "no coil for $frequency Hz and $capacitance F"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    return [expr {1.0 / ($omega * $omega * $capacitance)}]
}

# Coil of the bench's tank, loaded by the cell's PC pin, so that PC keeps
# the period of the D pattern.
proc bench::coil {} {
    variable frequency
    variable tank
    variable pc_capacitance
    if {$pc_capacitance eq ""} {
        return -code error "the PC pin capacitance that sizes the coil was not read"
    }
    return [coil_inductance $frequency [expr {$tank + $pc_capacitance}]]
}

# Capacitance of a cell's pin in a Liberty library (F)
proc bench::pin_capacitance {library cell pin} {
    set scales {ff 1e-15 pf 1e-12}
    set unit [libread::attribute $library capacitive_load_unit]
    lassign $unit count name
    set name [string tolower $name]
    if {[llength $unit] != 2 || ![char::number $count] || ![dict exists $scales $name]} {
        return -code error "capacitive_load_unit '$unit' is not a count of ff or pf"
    }
    set group [libread::one [libread::one $library cell $cell] pin $pin]
    set value [libread::attribute $group capacitance]
    if {![char::number $value] || $value <= 0} {
        return -code error "$cell/$pin has capacitance '$value'"
    }
    return [expr {$value * $count * [dict get $scales $name]}]
}

# Largest shift of a tank's peaks in the measured window from the D
# pattern's period (s), and largest fall of a peak below VDD as a share of
# it. A shift past lock_limit of a period is an error, because D then no
# longer keeps its place in the cycle.
proc bench::tank_lock {wave} {
    variable frequency
    variable cycles
    variable settle
    variable lock_limit
    global env
    set vdd $env(SIGNOFF_VDD)
    set period [expr {1.0 / $frequency}]
    set times [energy::column $wave time]
    set pc [energy::column $wave v(pc)]
    set peaks [energy::peaks $times $pc [expr {0.75 * $vdd}]]
    if {[llength $peaks] <= $cycles} {
        return -code error "the tank made [llength $peaks] peaks, too few for $cycles cycles"
    }
    set shift 0.0
    set droop 0.0
    for {set cycle $settle} {$cycle <= $cycles} {incr cycle} {
        set at [lindex $peaks $cycle]
        set shift [energy::larger $shift [expr {abs($at - $cycle * $period)}]]
        set droop [energy::larger $droop [expr {($vdd - [energy::value_at $times $pc $at]) / $vdd}]]
    }
    if {$shift > $lock_limit * $period} {
        return -code error [format "the tank's peaks moved %.1f ps from the D pattern's, more than %.0f%% of a period" \
                                [expr {$shift * 1e12}] [expr {$lock_limit * 100}]]
    }
    return [list $shift $droop]
}

# ------------------------------------------------------------------------------
# Output delay
# ------------------------------------------------------------------------------

# Tq of a run whose PC is the sine from its trough: the mean, over the
# measured cycles, of the time from each capturing PC midpoint of the cell
# to the first 50% crossing of Q after it, rising or falling. Both edges of
# Q must occur.
proc bench::output_delay {wave vdd {cell pterf_1}} {
    variable frequency
    variable cycles
    variable settle
    set period [expr {1.0 / $frequency}]
    set offset [capture_edge $cell $period]
    set found [energy::crossings [energy::column $wave time] [energy::column $wave v(q)] [expr {$vdd / 2.0}]]
    set total 0.0
    set directions {}
    for {set cycle $settle} {$cycle < $cycles} {incr cycle} {
        set edge [expr {$cycle * $period + $offset}]
        set crossing ""
        foreach {at direction} $found {
            if {$at >= $edge && $at < $edge + $period} {
                set crossing $at
                lappend directions $direction
                break
            }
        }
        if {$crossing eq ""} {
            return -code error "Q made no 50% crossing in the cycle after the PC edge of cycle $cycle"
        }
        set total [expr {$total + $crossing - $edge}]
    }
    foreach direction {rise fall} {
        if {$direction ni $directions} {
            return -code error "Q made no $direction after a PC edge"
        }
    }
    return [expr {$total / ($cycles - $settle)}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Model header and SIGNOFF_ settings for a run of the bench's decks outside
# signoff, at one of the characteriser's corners; returns the corner's VDD
proc bench::outside_signoff {corner netlist folder} {
    global env
    set spec [dict get $char::corners $corner]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib $models mos_[dict get $spec process]\n.temp [dict get $spec temp]\n.param vdd=[dict get $spec vdd]"
    close $channel
    array set env [list SIGNOFF_CORNER $corner SIGNOFF_VDD [dict get $spec vdd] SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder]
    return [dict get $spec vdd]
}

# ngspice runs at once: VIRES_WORKERS, or one a core
proc bench::workers {} {
    global env
    if {![info exists env(VIRES_WORKERS)]} {
        return [exec nproc]
    }
    if {![regexp {^[1-9][0-9]*$} $env(VIRES_WORKERS)]} {
        return -code error "VIRES_WORKERS '$env(VIRES_WORKERS)' is not a count of runs"
    }
    return $env(VIRES_WORKERS)
}

# Runs one case and returns the folder of its waveform; a kit cell's run
# that ngspice stops is run again with the next solver setting.
proc bench::simulate {name cell pattern source} {
    variable square_settings
    variable frequency
    set own $frequency
    if {$source ne "square"} {
        char::run $name [deck $name $cell $pattern $source] done
        return $name
    }
    set count [expr {[llength $square_settings] / 2}]
    for {set setting 0} {$setting < $count} {incr setting} {
        set folder ${name}_$setting
        set frequency $own
        set result [char::run $folder [deck $name $cell $pattern $source $setting] done report]
        if {![dict exists $result aborted]} {
            return $folder
        }
    }
    return -code error "$name: ngspice stopped the run at every solver setting"
}

# The larger of the two idle figures and the D value that gave it
proc bench::quoted_idle {idle_0 idle_1} {
    set idle [energy::larger $idle_0 $idle_1]
    return [list $idle [expr {$idle == $idle_0 ? 0 : 1}]]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc bench::run_case {name cell pattern source} {
    variable folders
    dict set folders $name [simulate $name $cell $pattern $source]
}

# Starts a task inside char::run_all, which then waits for it too.
proc bench::fork {script} {
    incr ::char::active
    after 0 [list char::spawn $script]
}

# The active run, then both late runs, whose D changes the Tq that the
# active run measured after each edge.
proc bench::run_active_and_late {cell} {
    variable folders
    variable late_delay
    global env
    run_case cell_active $cell toggle sine
    set wave [energy::read_wave [file join $char::rundir [dict get $folders cell_active] wave.txt]]
    set late_delay [output_delay $wave $env(SIGNOFF_VDD) $cell]
    fork [list bench::run_case tank_late $cell late tank]
    run_case cell_late $cell late sine
}

proc bench::main {cell} {
    global env
    variable flops
    variable pc_capacitance
    if {$cell ni $flops} {
        return -code error "unknown cell '$cell', not one of [join $flops {, }]"
    }
    set corner $env(SIGNOFF_CORNER)
    set liberty [libread::read_corner [file join $::here .. lib vires_$corner.lib] $corner]
    set pc_capacitance [pin_capacitance $liberty $cell PC]
    measure $cell
}

# Every case of a cell and of the kit cell, and the figures printed as
# signoff reads them
proc bench::measure {cell} {
    global env
    variable probes
    variable late_delay
    set char::rundir $env(SIGNOFF_DIR)
    set char::workers [workers]
    set probes {v(q)}

    set cases [list \
        cell_active     $cell           toggle sine   \
        cell_late       $cell           late   sine   \
        tank_active     $cell           toggle tank   \
        tank_late       $cell           late   tank   \
        cell_idle_0     $cell           0      sine   \
        cell_idle_1     $cell           1      sine   \
        tank_idle_0     $cell           0      tank   \
        tank_idle_1     $cell           1      tank   \
        dfrbp_idle_0    sg13g2_dfrbp_1  0      square \
        dfrbp_idle_1    sg13g2_dfrbp_1  1      square \
        dfrbp_active    sg13g2_dfrbp_1  toggle square \
    ]
    variable folders [dict create]
    set tasks [list [list bench::run_active_and_late $cell]]
    foreach {name case_cell pattern source} $cases {
        if {$name ni {cell_active cell_late tank_late}} {
            lappend tasks [list bench::run_case $name $case_cell $pattern $source]
        }
    }
    char::run_all $tasks

    set figures [dict create]
    set d_pin [dict create]
    set shift 0.0
    set droop 0.0
    foreach {name case_cell pattern source} $cases {
        set wave [energy::read_wave [file join $char::rundir [dict get $folders $name] wave.txt]]
        if {$source eq "tank"} {
            lassign [tank_lock $wave] tank_shift tank_droop
            set shift [energy::larger $shift $tank_shift]
            set droop [energy::larger $droop $tank_droop]
            dict set figures $name [bench::resonant_account $wave]
        } else {
            dict set figures $name [bench::supply_account $wave]
            dict set d_pin $name [bench::d_pin_account $wave]
        }
    }

    # idle is the larger of the two D values, for both cells
    set idle_0 [lindex [dict get $figures cell_idle_0] 0]
    set idle_1 [lindex [dict get $figures cell_idle_1] 0]
    lassign [quoted_idle $idle_0 $idle_1] idle quoted
    lassign [dict get $figures cell_idle_$quoted] - delivered returned
    set resonant [dict get $figures tank_idle_$quoted]
    set active [lindex [dict get $figures cell_active] 0]
    set late [lindex [dict get $figures cell_late] 0]
    set active_resonant [dict get $figures tank_active]
    set late_resonant [dict get $figures tank_late]
    set reference_idle [energy::larger [lindex [dict get $figures dfrbp_idle_0] 0] [lindex [dict get $figures dfrbp_idle_1] 0]]
    set reference_active [lindex [dict get $figures dfrbp_active] 0]
    set measured [expr {$::bench::cycles - $::bench::settle}]

    puts [format "idle_d0_fj = %.5f" [expr {$idle_0 * 1e15}]]
    puts [format "idle_d1_fj = %.5f" [expr {$idle_1 * 1e15}]]
    puts [format "idle_fj = %.5f" [expr {$idle * 1e15}]]
    puts [format "active_fj = %.5f" [expr {$active * 1e15}]]
    puts [format "active_late_fj = %.5f" [expr {$late * 1e15}]]
    puts [format "tq_ps = %.1f" [expr {$late_delay * 1e12}]]
    puts [format "resonant_idle_fj = %.5f" [expr {$resonant * 1e15}]]
    puts [format "active_resonant_fj = %.5f" [expr {$active_resonant * 1e15}]]
    puts [format "active_late_resonant_fj = %.5f" [expr {$late_resonant * 1e15}]]
    puts [format "d_pin_active_fj = %.5f" [expr {[dict get $d_pin cell_active] * 1e15}]]
    puts [format "pc_delivered_fj = %.5f" [expr {$delivered * 1e15 / $measured}]]
    puts [format "pc_returned_fj = %.5f" [expr {$returned * 1e15 / $measured}]]
    puts [format "tank_coil_nh = %.4f" [expr {[coil] * 1e9}]]
    puts [format "tank_shift_ps = %.1f" [expr {$shift * 1e12}]]
    puts [format "tank_droop_pct = %.2f" [expr {$droop * 100}]]
    puts [format "dfrbp_idle_fj = %.5f" [expr {$reference_idle * 1e15}]]
    puts [format "dfrbp_active_fj = %.5f" [expr {$reference_active * 1e15}]]
    puts [format "dfrbp_d_pin_active_fj = %.5f" [expr {[dict get $d_pin dfrbp_active] * 1e15}]]
    puts [format "idle_ratio = %.5f" [expr {$idle / $reference_idle}]]
    puts [format "active_ratio = %.5f" [expr {$active / $reference_active}]]
    puts [format "active_late_ratio = %.5f" [expr {$late / $reference_active}]]
    puts [format "recovery = %.5f" [expr {$returned / $delivered}]]
    puts [format "agreement_pct = %.3f" [energy::error_pct $resonant $idle]]
    puts [format "active_agreement_pct = %.3f" [energy::error_pct $active_resonant $active]]
    puts [format "active_late_agreement_pct = %.3f" [energy::error_pct $late_resonant $late]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: energy_flop.tcl CELL, CELL one of [join $bench::flops {, }]"
        }
        bench::main [lindex $argv 0]
    } message]} {
        puts stderr "energy_flop: $message"
        exit 1
    }
}
