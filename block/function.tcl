# ------------------------------------------------------------------------------
# function.tcl             Block netlist against a reference LFSR and MISR
# ------------------------------------------------------------------------------

set repo [file dirname [file dirname [file normalize [info script]]]]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts "function: FAIL: $message"
    exit 1
}

set kit     [setting BLOCK_KIT ihp-sg13g2]
set top     [setting BLOCK_TOP lfsr_selftest]
set netlist [setting BLOCK_NETLIST [file join $repo build block 6_final.v]]
set rundir  [setting BLOCK_FUNCTION_DIR [file join $repo build block function]]

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_models [file join $::env(PDK_ROOT) $kit libs.ref sg13g2_stdcell verilog]
set models [list \
    [file join $kit_models sg13g2_udp.v] \
    [file join $kit_models sg13g2_stdcell.v] \
    [file join $repo cells pterf_1 pterf_1.v] \
    [file join $repo cells pterf_2 pterf_2.v] \
    [file join $repo cells nterf_1 nterf_1.v]]

foreach path [list $netlist {*}$models] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Seed     cycles run after it
set seeds {
    0x01   600
    0xa5   300
    0x80   40
}

# seed_in is also toggled while seed_load is low, where it must do nothing.
# The generator is a fixed linear congruential one, so every run is the same.
set random 12345
proc next_bit {} {
    set ::random [expr {($::random * 1103515245 + 12345) % 2147483648}]
    return [expr {($::random >> 16) & 1}]
}

set stimulus {}
foreach {seed cycles} $seeds {
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend stimulus [list 1 [expr {($seed >> $bit) & 1}]]
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend stimulus [list 0 [next_bit]]
    }
}

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

proc taps {value} {
    return [expr {(($value >> 7) ^ ($value >> 5) ^ ($value >> 4) ^ ($value >> 3)) & 1}]
}

# State and signature after one rising PC edge of the single-register design
proc step {state signature seed_load seed_in} {
    set shifted [expr {(($state << 1) & 0xfe) | ($seed_load ? $seed_in : [taps $state])}]
    set folded [expr {$seed_load ? 0
                      : ((($signature << 1) & 0xfe) | [taps $signature]) ^ $state}]
    return [list $shifted $folded]
}

# The polynomial must give the full nonzero cycle
set state 1
set seen [dict create]
while {![dict exists $seen $state]} {
    dict set seen $state 1
    lassign [step $state 0 0 0] state
}
if {$state != 1 || [dict size $seen] != 255} {
    fail "the reference LFSR returns to [format 0x%02x $state] after [dict size $seen] states, not 0x01 after 255"
}
puts "function: reference LFSR from 0x01 runs through 255 states"

# Both registers are unknown until the first eight loads, so the check begins
# after them.
set state 0
set signature 0
set expected {}
foreach inputs $stimulus {
    lassign [step $state $signature {*}$inputs] state signature
    lappend expected $signature
}
set first_checked 8

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# The seed ports move just after the falling PC edge, as the tester moves
# them, and the signature is read there, half a period after it changed.
set bench "`timescale 1ns/1ps\n"
append bench "module bench;\n"
append bench "    reg PC = 1'b0;\n    reg seed_load = 1'b0;\n    reg seed_in = 1'b0;\n"
append bench "    wire \[7:0\] signature;\n"
append bench "    $top dut (.PC(PC), .seed_load(seed_load), .seed_in(seed_in), .signature(signature));\n"
append bench "    always #1.5 PC = ~PC;\n"
append bench "    initial begin\n"
foreach inputs $stimulus {
    lassign $inputs load bit
    append bench "        @(negedge PC); #0.1 seed_load = 1'b$load; seed_in = 1'b$bit;\n"
}
append bench "        @(negedge PC);\n"
append bench "    end\n"
append bench "    integer cycle = 0;\n"
append bench "    always @(negedge PC) begin\n"
append bench "        if (cycle > 0) \$display(\"cycle %0d signature %b\", cycle, signature);\n"
append bench "        cycle = cycle + 1;\n"
append bench "        if (cycle > [llength $stimulus]) \$finish;\n"
append bench "    end\n"
append bench "endmodule\n"

file delete -force $rundir
file mkdir $rundir
set channel [open [file join $rundir bench.v] w]
puts -nonewline $channel $bench
close $channel

# iverilog skips the kit's edge-sensitive ifnone paths with a notice each.
# They time the cells and do not change their function, so the notices are
# left out of an error report.
set image [file join $rundir bench.vvp]
if {[catch {exec iverilog -g2005 -o $image -s bench [file join $rundir bench.v] \
        $netlist {*}$models 2>@1} message]} {
    set lines [lsearch -all -inline -not [split [string trim $message] \n] \
        {*sorry: ifnone with an edge-sensitive path is not supported.}]
    fail "iverilog: [join $lines { }]"
}
if {[catch {exec vvp -n $image} log]} {
    fail "vvp: [string trim $log]"
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set printed {}
foreach line [split $log \n] {
    if {[regexp {^cycle (\d+) signature ([01xz]{8})$} $line -> cycle bits]} {
        dict set printed $cycle $bits
    } elseif {[string trim $line] ne "" && ![string match "*\$finish*" $line]} {
        fail "unexpected simulator line: $line"
    }
}
if {[dict size $printed] != [llength $stimulus]} {
    fail "the simulation printed [dict size $printed] cycles, not [llength $stimulus]"
}

set compared 0
for {set cycle $first_checked} {$cycle <= [llength $stimulus]} {incr cycle} {
    set want [format %08b [lindex $expected [expr {$cycle - 1}]]]
    set got [dict get $printed $cycle]
    if {$got ne $want} {
        fail "cycle $cycle: signature $got, reference $want"
    }
    incr compared
}
puts "function: $compared cycles of signature match the reference after seeds [join [dict keys $seeds] {, }]"
puts "function: PASS"
exit 0
