# ------------------------------------------------------------------------------
# load.tcl                 Routed block into OpenSTA at every corner
# ------------------------------------------------------------------------------

set repo [file dirname [file dirname [file normalize [info script]]]]

proc block_setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc block_fail {message} {
    puts "$::block_tool: FAIL: $message"
    exit 1
}

proc block_step {what script} {
    if {[catch {uplevel 1 $script} message]} {
        block_fail "$what: [string trim $message]"
    }
}

set kit     [block_setting BLOCK_KIT ihp-sg13g2]
set top     [block_setting BLOCK_TOP lfsr_selftest]
set netlist [block_setting BLOCK_NETLIST [file join $repo build block 6_final.v]]
set spef    [block_setting BLOCK_SPEF [file join $repo build block 6_final.spef]]
set sdc     [block_setting BLOCK_SDC [file join $repo block constraint.sdc]]
set liberty [block_setting BLOCK_LIBERTY [file join $repo lib]]

if {![info exists ::env(PDK_ROOT)]} {
    block_fail "PDK_ROOT is not set"
}
set kit_libs [file join $::env(PDK_ROOT) $kit libs.ref sg13g2_stdcell lib]

# Corner        kit Liberty                       VIRES Liberty
set corners {
    slow        sg13g2_stdcell_slow_1p08V_125C    vires_slow_1p08V_125C
    typ         sg13g2_stdcell_typ_1p20V_25C      vires_typ_1p20V_25C
    fast        sg13g2_stdcell_fast_1p32V_m40C    vires_fast_1p32V_m40C
}
set corner_names [lmap {corner kit_library vires_library} $corners {set corner}]

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

foreach path [list $netlist $spef $sdc] {
    if {![file readable $path]} {
        block_fail "cannot read $path"
    }
}

define_corners {*}$corner_names
foreach {corner kit_library vires_library} $corners {
    foreach path [list [file join $kit_libs $kit_library.lib] \
                       [file join $liberty $vires_library.lib]] {
        if {![file readable $path]} {
            block_fail "cannot read the $corner Liberty $path"
        }
        block_step "Liberty $path" {read_liberty -corner $corner $path}
    }
}

block_step "netlist $netlist" {read_verilog $netlist}
block_step "link of $top" {link_design $top}

# A cell that no Liberty holds becomes a black box, which times nothing
set instances [get_cells *]
if {[llength $instances] == 0} {
    block_fail "$top has no instance"
}
foreach inst $instances {
    set cell [get_property $inst ref_name]
    foreach {corner kit_library vires_library} $corners {
        set found 0
        foreach library [list $kit_library $vires_library] {
            incr found [llength [get_lib_cells -quiet $library/$cell]]
        }
        if {!$found} {
            block_fail "[get_full_name $inst] is a $cell, which the $corner Liberty lacks"
        }
    }
}

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

block_step "SDC $sdc" {read_sdc $sdc}

sta::redirect_string_begin
set clean [check_setup -verbose]
set problems [sta::redirect_string_end]
if {!$clean} {
    block_fail "check_setup: [string map {\n { }} [string trim $problems]]"
}

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

block_step "SPEF $spef" {read_spef $spef}

# Only the ideal clock and unconnected outputs may lack parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]

set clock_sources {}
foreach clock [all_clocks] {
    foreach source [get_property $clock sources] {
        lappend clock_sources [get_full_name $source]
    }
}

set bare {}
foreach line [split $annotation \n] {
    set pin [string trim $line]
    if {$pin eq "" || [string match Found* $pin] || $pin in $clock_sources} {
        continue
    }
    set object [get_pins -quiet $pin]
    if {$object ne "" && [get_nets -quiet -of_objects $object] in {"" NULL}} {
        continue
    }
    lappend bare $pin
}
if {[llength $bare] > 0} {
    block_fail "$spef leaves [llength $bare] drivers without parasitics: [lrange $bare 0 4]"
}
