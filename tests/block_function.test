# ------------------------------------------------------------------------------
# block_function.test      Tests of the block's function check
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $repo block function.tcl]
set rtl     [file join $repo block rtl lfsr_selftest.v]
set cases   [file join $repo tests cases block]
set scratch [file join $repo build scratch block_function]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit status and output of one run, with some settings replaced
proc run_function {name args} {
    set inputs [dict create \
        BLOCK_NETLIST      $::rtl \
        BLOCK_TOP          lfsr_selftest \
        BLOCK_KIT          ihp-sg13g2 \
        BLOCK_FUNCTION_DIR [file join $::scratch $name]]
    set inputs [dict merge $inputs $args]
    set saved [array get ::env]
    dict for {name value} $inputs {
        set ::env($name) $value
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $::script 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
    }
    foreach name [dict keys $inputs] {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    return [list $status $output]
}

# A copy of the block's RTL with a planted bug from tests/cases/block
proc patched_rtl {patch} {
    set copy [file join $::scratch [file rootname $patch].v]
    file copy -force $::rtl $copy
    exec patch -s $copy [file join $::cases $patch]
    return $copy
}

# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------

test function-rtl "the block's RTL matches the reference" -body {
    lassign [run_function rtl] status output
    list $status \
        [regexp -line {^function: reference LFSR from 0x01 runs through 255 states$} $output] \
        [regexp -line {^function: 957 cycles of signature match the reference } $output] \
        [regexp -line {^function: PASS$} $output]
} -result {0 1 1 1}

foreach {patch what} {
    lfsr_tap.patch      "an LFSR tap moved to bit 6"
    misr_feedback.patch "the MISR feedback hold fed with bit 7 alone"
} {
    test function-[file rootname $patch] "$what fails" -body {
        lassign [run_function [file rootname $patch] BLOCK_NETLIST [patched_rtl $patch]] status output
        list $status [regexp -line {^function: FAIL: cycle \d+: signature [01]{8}, reference [01]{8}$} $output]
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Inputs that cannot be used
# ------------------------------------------------------------------------------

test function-missing-netlist "a missing netlist fails" -body {
    lassign [run_function missing BLOCK_NETLIST [file join $scratch absent.v]] status output
    list $status [regexp -line {^function: FAIL: cannot read .*absent\.v$} $output]
} -result {1 1}

test function-garbled-netlist "a netlist cut short fails" -body {
    set text [read_text $rtl]
    set netlist [write_text [file join $scratch cut.v] \
        [string range $text 0 [expr {[string length $text] / 2}]]]
    lassign [run_function cut BLOCK_NETLIST $netlist] status output
    list $status [regexp -line {^function: FAIL: iverilog: } $output]
} -result {1 1}

test function-wrong-top "a netlist without the top module fails" -body {
    lassign [run_function top BLOCK_TOP nodesign] status output
    list $status [regexp -line {^function: FAIL: iverilog: } $output]
} -result {1 1}

test function-missing-kit "a missing kit model fails" -body {
    lassign [run_function kit BLOCK_KIT nokit] status output
    list $status [regexp -line {^function: FAIL: cannot read .*/nokit/.*sg13g2_udp\.v$} $output]
} -result {1 1}

test function-missing-tool "a missing simulator fails" -body {
    set empty [file join $scratch empty-path]
    file mkdir $empty
    lassign [run_function tool PATH $empty] status output
    list $status [regexp -line {^function: FAIL: iverilog is not installed$} $output]
} -result {1 1}

cleanupTests
