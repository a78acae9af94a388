# ------------------------------------------------------------------------------
# pin_charge.test          Tests of the pin capacitance and energy runs
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo      [file dirname [file dirname [file normalize [info script]]]]
set stand_in  [file join $repo tests cases char pin_charge.spice]
set scratch   [file join /tmp pin_charge_test_[pid]]

# engine.tcl sets PDK and the background error handler for the whole
# interpreter, so both are put back at the end for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]

source [file join $repo char engine.tcl]
source [file join $repo char flipflop.tcl]

file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Figures of char::pin_charge for each pin and state of one cell of the
# stand-in netlist, at the typical corner, one ngspice run at a time
proc charge_runs {cell pins} {
    set char::corner  typ_1p20V_25C
    set char::netlist $::stand_in
    set char::rundir  [file join $::scratch $cell]
    set char::workers 1
    set char::runs    0
    file mkdir $char::rundir
    char::cell $cell
    set ::charges [dict create]
    set tasks {}
    foreach pin $pins {
        foreach state {0 1} {
            lappend tasks [list apply {{pin state} {
                dict set ::charges $pin $state [char::pin_charge ${pin}_$state $pin $state]
            }} $pin $state]
        }
    }
    char::run_all $tasks
    return $::charges
}

set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

# "ok" when value lies within 2% of expected
proc near {value expected} {
    if {[regexp $::number $value] && abs($value - $expected) <= 0.02 * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# Capacitance against the stand-in's capacitor (pF)
proc capacitance_miss {figures capacitance} {
    set result [near [dict get $figures capacitance] $capacitance]
    return [expr {$result eq "ok" ? "" : $result}]
}

# Each energy against the 1.44 uW that the stand-in draws from VDD over the
# window the run states for it (pJ)
proc energy_misses {figures} {
    set misses {}
    foreach edge {rise fall} {
        set energy [dict get $figures ${edge}_energy]
        set window [dict get $figures ${edge}_window]
        set result [near $energy [expr {1.2 * 1.2 / 1e6 * $window * 1e-9 * 1e12}]]
        if {$result ne "ok"} {
            lappend misses "${edge}_energy $result"
        }
    }
    return $misses
}

# Runs of each cell, made by the first test that asks for them; a failed run
# fails every test of that cell.
set charge_cache [dict create]

proc charges {cell} {
    if {![dict exists $::charge_cache $cell]} {
        set status [catch {charge_runs $cell {D PC}} result]
        dict set ::charge_cache $cell [list $status $result]
    }
    lassign [dict get $::charge_cache $cell] status result
    return -code [expr {$status ? "error" : "ok"}] $result
}

# The stand-in's capacitors differ between pins and cells, so that figures
# read from the wrong run show. nterf_1's PC falls first, so its two windows
# swap and are of unequal length.
foreach {cell     pin  capacitance} {
    pterf_1  D    0.002
    pterf_1  PC   0.003
    nterf_1  D    0.004
    nterf_1  PC   0.005
} {
    foreach state {0 1} {
        test pin-charge-$cell-$pin-$state "$cell $pin capacitance with D at $state against [expr {$capacitance * 1000}] fF" -body {
            capacitance_miss [dict get [charges $cell] $pin $state] $capacitance
        } -result {}

        test pin-energy-$cell-$pin-$state "$cell $pin energies with D at $state over their windows" -body {
            energy_misses [dict get [charges $cell] $pin $state]
        } -result {}
    }
}

test pin-charge-other-pin "a pin the cell does not have is refused" -body {
    charge_runs pterf_1 CLK
} -returnCodes error -result "deck task: pterf_1 has no input CLK"

test pin-charge-no-netlist "a missing netlist is refused" -body {
    set saved $stand_in
    set stand_in [file join $scratch absent.spice]
    try {
        charge_runs pterf_1 D
    } finally {
        set stand_in $saved
    }
} -returnCodes error -result "no netlist [file join $scratch absent.spice]"

# ------------------------------------------------------------------------------
# Clean-up
# ------------------------------------------------------------------------------

file delete -force $scratch
interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}

cleanupTests
