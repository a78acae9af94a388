# ------------------------------------------------------------------------------
# dc_bench.test            Tests of the PC clamp DC bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo     [file dirname [file dirname [file normalize [info script]]]]
set bench    [file join $repo bench dc_clamp.tcl]
set cases    [file join $repo tests cases dc_bench]
set scratch  [file join /tmp dc_bench_test_[pid]]
set fake_bin [file join $scratch bin]
set models   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# engine.tcl, sourced by the bench, sets PDK and the background error handler
# for the whole interpreter, so both are put back for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]

source $bench

interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}

file delete -force $scratch
file mkdir $scratch $fake_bin
file copy [file join $cases fake_ngspice.tcl] [file join $fake_bin ngspice]
file attributes [file join $fake_bin ngspice] -permissions 0755

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Maximum of a spec row in signoff/vires.limits.toml
proc row_max {row} {
    set text [chain::read_text [file join $::repo signoff vires.limits.toml]]
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$row\"\\s*\$" $block]
                && [regexp -line {^max\s*=\s*(\S+)\s*$} $block -> limit]} {
            return $limit
        }
    }
    return -code error "no row $row with a maximum"
}

# "met" or "not met" for a printed figure against a row's maximum
proc judged {row figure} {
    return [expr {$figure <= [row_max $row] ? "met" : "not met"}]
}

# Values of the runs at typ: currents (A) and PC voltages (V)
proc measured {args} {
    return [dict merge [dict create \
        leakage_0   -3.60031e-12 \
        leakage_vdd  1.17258e-09 \
        positive     2.40804 \
        negative    -0.847888 \
        sweep_low   -0.711637881 \
        sweep_high   0.0175734368] $args]
}

# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

foreach {name first second larger} {
    second-larger    1e-9     3e-9    3e-9
    first-larger     3e-9     1e-9    3e-9
    negative-first  -3e-9     1e-9    3e-9
    negative-second  1e-9    -3e-9    3e-9
    both-negative   -1e-9    -3e-9    3e-9
    sign-not-size   -1e-9     0.5e-9  1e-9
} {
    test dc-larger-$name "larger magnitude of $first and $second A" -body {
        expr {[clamp::larger_magnitude $first $second] == $larger}
    } -result 1
}

test dc-larger-garbled "a current that is no number" -body {
    clamp::larger_magnitude 1e-9 nan
} -returnCodes error -result {current 'nan' is not a number}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test dc-figures "figures of the typical corner" -body {
    clamp::figures [measured] 1.2
} -result {leakage_na 1.1726 positive_v 1.2081 negative_v 0.8479 leakage_0_na 0.0037 leakage_vdd_na 1.1726 sweep_low_ma -711.638 sweep_high_ma 17.573}

foreach {name values row figure verdict} {
    leakage-past      {leakage_vdd  100.0001e-9}  leakage   leakage_na  {100.0001 {not met}}
    leakage-negative  {leakage_0   -100.0001e-9}  leakage   leakage_na  {100.0001 {not met}}
    leakage-inside    {leakage_vdd   99.9999e-9}  leakage   leakage_na  {99.9999 met}
    positive-past     {positive      2.70001}     positive  positive_v  {1.5001 {not met}}
    positive-at       {positive      2.7}         positive  positive_v  {1.5000 met}
    negative-past     {negative     -1.50001}     negative  negative_v  {1.5001 {not met}}
    negative-at       {negative     -1.5}         negative  negative_v  {1.5000 met}
} {
    foreach cell {pc_clamp pc_pad} {
        test dc-limit-$cell-$name "$figure of $cell with $values" -body {
            set printed [dict get [clamp::figures [measured {*}$values] 1.2] $figure]
            list $printed [judged ${cell}_$row $printed]
        } -result $verdict
    }
}

test dc-figures-missing "a run's value missing" -body {
    clamp::figures [dict remove [measured] negative] 1.2
} -returnCodes error -result {value negative is missing}

test dc-figures-garbled "a run's value that is no number" -body {
    clamp::figures [measured positive 2.4x] 1.2
} -returnCodes error -result {value positive is '2.4x', not a number}

foreach {value text} {
    1.17258    1.1726
    100.00001  100.0001
    1.5        1.5000
    -0.00001   0.0000
} {
    test dc-upward-$value "$value rounded up to four decimals" -body {
        clamp::upward $value 4
    } -result $text
}

test dc-report "printed lines" -body {
    clamp::report {leakage_na 1.1726 positive_v 1.2081}
} -result "leakage_na = 1.1726\npositive_v = 1.2081"

test dc-report-garbled "a figure that is no number" -body {
    clamp::report {leakage_na 1.1726 positive_v {}}
} -returnCodes error -result {figure positive_v is '', not a number}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

test dc-sweep "ends of a sweep" -body {
    lassign [clamp::read_sweep [file join $cases sweep_good.txt] -1.5 2.7] volts currents
    list [llength $volts] [lindex $volts 0] [lindex $currents 0] [lindex $volts end] [lindex $currents end]
} -result {8 -1.50000000e+00 -7.11637881e-01 2.70000000e+00 1.75734368e-02}

foreach {name file stop message} {
    missing    sweep_none.txt       2.7  {no sweep *sweep_none.txt}
    nan        sweep_nan.txt        2.7  {*line 6: 'nan' is not a number}
    short-row  sweep_short_row.txt  2.7  {*line 7: 1 values for 2 columns}
    falling    sweep_falling.txt    2.7  {*line 6: the sweep does not rise}
    short      sweep_short.txt      2.7  {*runs from -1.50000000e+00 to 1.80000000e+00 V, not -1.5 to 2.7 V}
    long       sweep_good.txt       2.6  {*runs from -1.50000000e+00 to 2.70000000e+00 V, not -1.5 to 2.6 V}
    columns    sweep_columns.txt    2.7  {*has no columns v-sweep and pc_current}
    empty      sweep_empty.txt      2.7  {*holds no sweep}
} {
    test dc-sweep-$name "a sweep that cannot be read: $name" -body {
        clamp::read_sweep [file join $cases $file] -1.5 $stop
    } -returnCodes error -match glob -result $message
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set settings [dict create SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_VDD 1.2 \
    SIGNOFF_HEADER [file join $cases header.spice] SIGNOFF_NETLIST [file join $cases cells.spice]]

test dc-deck-pad "pad deck with its I/O supplies" -body {
    set deck [clamp::clamp_deck $settings pc_pad 10e-3]
    list [regexp -line {^vvdd vdd 0 1.2$} $deck] [regexp -line {^vvss vss 0 0$} $deck] \
        [regexp -line {^viovdd iovdd 0 3.3$} $deck] [regexp -line {^viovss iovss 0 0$} $deck] \
        [regexp -line {^ipc 0 pc 0.01$} $deck] \
        [regexp -line {^xdut pc iovdd iovss vdd vss pc_pad$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^op$} $deck]
} -result {1 1 1 1 1 1 1 1}

test dc-deck-clamp "clamp deck with the core supplies alone" -body {
    set deck [clamp::clamp_deck $settings pc_clamp -10e-3]
    list [regexp -line {^ipc 0 pc -0.01$} $deck] [regexp -line {^xdut pc vdd vss pc_clamp$} $deck] \
        [regexp {iovdd} $deck]
} -result {1 1 0}

test dc-deck-leakage "PC held at VDD" -body {
    set deck [clamp::leakage_deck $settings pc_clamp 1.2]
    list [regexp -line {^vpc pc 0 1.2$} $deck] [regexp -line {^let current = -i\(vpc\)$} $deck]
} -result {1 1}

test dc-deck-sweep "sweep from 1.5 V below VSS to 1.5 V above VDD" -body {
    set deck [clamp::sweep_deck $settings pc_clamp /run/sweep.txt]
    list [regexp -line {^dc vpc -1.5 2.7 0.01$} $deck] \
        [regexp -line {^wrdata /run/sweep.txt pc_current$} $deck]
} -result {1 1}

test dc-deck-nokit "a cell the bench does not know" -body {
    clamp::main nokit
} -returnCodes error -result {usage: dc_clamp.tcl CELL, CELL one of pc_clamp, pc_pad}

# ------------------------------------------------------------------------------
# Bench with a stand-in simulator
# ------------------------------------------------------------------------------

# Exit status and merged output of one bench run in a scratch folder of its
# own; settings override the environment of a typical run with the stand-in
# first on PATH.
proc run_bench {cell mode args} {
    set folder [file join $::scratch run_${cell}_$mode]
    file delete -force $folder
    set settings [dict create \
        SIGNOFF_CORNER   typ_1p20V_25C \
        SIGNOFF_PROCESS  tt \
        SIGNOFF_VDD      1.2 \
        SIGNOFF_TEMP     25 \
        SIGNOFF_DIR      $folder \
        SIGNOFF_HEADER   [file join $::cases header.spice] \
        SIGNOFF_NETLIST  [file join $::cases cells.spice] \
        DC_FAKE          $mode \
        PATH             $::fake_bin:$::env(PATH)]
    set settings [dict merge $settings $args]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $::bench $cell 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
    }
    foreach name [dict keys $settings] {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return [list $status $output]
}

# Value of a printed figure, or "missing"
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return missing
}

proc figures {output names} {
    return [lmap name $names {figure $output $name}]
}

set printed {leakage_na positive_v negative_v leakage_0_na leakage_vdd_na sweep_low_ma sweep_high_ma}

foreach cell {pc_clamp pc_pad} {
    test dc-bench-$cell "ideal $cell" -body {
        lassign [run_bench $cell good] status output
        list $status [figures $output $printed] \
            [file exists [file join $scratch run_${cell}_good sweep.txt]]
    } -result {0 {1.1726 1.2081 0.8479 0.0036 1.1726 -1.500 2.700} 1}
}

test dc-bench-past "every judged figure just past its limit" -body {
    lassign [run_bench pc_pad past DC_FAKE_LEAKAGE_0 -100.001e-9 \
        DC_FAKE_POSITIVE 1.50001 DC_FAKE_NEGATIVE 1.50001] status output
    set found [list $status]
    foreach {name row} {leakage_na leakage positive_v positive negative_v negative} {
        set value [figure $output $name]
        lappend found $value [judged pc_pad_$row $value]
    }
    set found
} -result {0 100.0010 {not met} 1.5001 {not met} 1.5001 {not met}}

test dc-bench-stale-sweep "a sweep left by an earlier run" -body {
    set folder [file join $scratch run_pc_clamp_none]
    file mkdir $folder
    file copy -force [file join $cases sweep_good.txt] [file join $folder sweep.txt]
    lassign [run_bench pc_clamp none] status output
    list $status [string match {*no sweep*sweep.txt*} $output] [figure $output leakage_na]
} -result {1 1 missing}

foreach {mode message} {
    fail      {*deck positive: ngspice failed*}
    garbled   {*deck negative: pc printed no figure*}
    nofigure  {*deck negative: pc is missing*}
    none      {*no sweep *sweep.txt*}
    short     {*runs from -1.5* to 1.7* V, not -1.5 to 2.7 V*}
} {
    test dc-bench-$mode "a run that fails: $mode" -body {
        lassign [run_bench pc_clamp $mode] status output
        list $status [string match $message $output] [regexp -line {^\S+ = } $output]
    } -result {1 1 0}
}

test dc-bench-no-netlist "no netlist given" -body {
    lassign [run_bench pc_clamp good SIGNOFF_NETLIST ""] status output
    list $status [string match {*SIGNOFF_NETLIST is not set*} $output]
} -result {1 1}

test dc-bench-nokit "a cell the bench does not know" -body {
    lassign [run_bench nokit good] status output
    list $status [string match {*usage: dc_clamp.tcl CELL*} $output]
} -result {1 1}

test dc-bench-wrong-ports "a netlist whose clamp has another port" -body {
    set netlist [write_file [file join $scratch other_ports.spice] ".subckt pc_clamp PC VDD VSS SUB\n.ends\n"]
    lassign [run_bench pc_clamp good SIGNOFF_NETLIST $netlist] status output
    list $status [string match {*pc_clamp port SUB has no net*} $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Hand check at typ
# ------------------------------------------------------------------------------

# The bench runs ngspice on the pc_clamp schematic at typ. Its leakage is
# checked against the NMOS alone (its own ngspice run at Vgs = 0, Vds = VDD)
# and the diode's reverse current from its model, within 5%; its positive
# clamp against the diode equation of the dparea part with its rs and ik,
# which carries all but 0.6% of the 10 mA, within 2%. Either catches a
# figure off by a factor of 2.
set leakage_tolerance  0.05
set positive_tolerance 0.02
set hand_vdd           1.2
set hand_temp          25
set hand_current       10e-3

# A SPICE value with its scale suffix, as a number
proc si {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)$} $text -> number suffix]} {
        return -code error "'$text' is no value"
    }
    return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales $suffix])}]
}

# Named parameters of a device line of a schematic
proc device {cell name} {
    set text [chain::read_text [file join $::repo cells $cell $cell.spice]]
    if {![regexp -nocase -line "^$name\\s+(.*)\$" $text -> line]} {
        return -code error "$cell has no device $name"
    }
    set parameters [dict create]
    foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        dict set parameters [string tolower $key] $value
    }
    return [list [string trim $line] $parameters]
}

# Parameters of a diode model of the kit's diodes.lib
proc diode_model {name} {
    set text [chain::read_text [file join $::models diodes.lib]]
    if {![regexp -nocase -line "^\\.MODEL\\s+$name\\s+D\\s*\\((.*)\\)" $text -> body]} {
        return -code error "diodes.lib has no model $name"
    }
    regsub -all {\s*=\s*} $body = body
    set parameters [dict create]
    foreach pair $body {
        lassign [split $pair =] key value
        dict set parameters [string tolower $key] $value
    }
    return $parameters
}

# Saturation current of a diode model at temp (C) for scale, as ngspice
# scales it: the band gap is the default 1.11 eV, which the models leave.
proc saturation {model scale temp} {
    set kelvin [expr {$temp + 273.15}]
    set nominal [expr {[dict get $model tnom] + 273.15}]
    set thermal [expr {8.617333262e-5 * $kelvin}]
    set n [dict get $model n]
    set ratio [expr {$kelvin / $nominal}]
    return [expr {[dict get $model is] * $scale
                  * exp(($ratio - 1) * 1.11 / ($n * $thermal) + [dict get $model xti] / $n * log($ratio))}]
}

# Area (um2), perimeter (um) and corners of the dpantenna of pc_clamp
proc antenna_scales {} {
    lassign [device pc_clamp XD1] line parameters
    set width [expr {[si [dict get $parameters w]] * 1e6}]
    set length [expr {[si [dict get $parameters l]] * 1e6}]
    return [dict create dparea [expr {$width * $length}] dpperim [expr {2 * ($width + $length)}] dpcorner 4]
}

# Voltage across the dparea diode carrying current. ngspice bends the
# diode's exponential current down above its knee ik: it carries
# exponential / (1 + sqrt(exponential / ik)), which is solved for the
# exponential, and the series rs adds its drop.
proc hand_positive {current temp} {
    set model [diode_model dparea]
    set area [dict get [antenna_scales] dparea]
    set knee [expr {[dict get $model ik] * $area}]
    set resistance [expr {[dict get $model rs] / $area}]
    set ratio [expr {$current / $knee}]
    set root [expr {($ratio + sqrt($ratio * $ratio + 4 * $ratio)) / 2}]
    set exponential [expr {$root * $root * $knee}]
    set thermal [expr {8.617333262e-5 * ($temp + 273.15)}]
    set junction [expr {[dict get $model n] * $thermal * log($exponential / [saturation $model $area $temp] + 1)}]
    return [expr {$junction + $current * $resistance}]
}

# Reverse current of the whole dpantenna at PC = 0 (A)
proc hand_diode_reverse {temp} {
    set total 0.0
    dict for {name scale} [antenna_scales] {
        set total [expr {$total + [saturation [diode_model $name] $scale $temp]}]
    }
    return $total
}

# Drain current of the clamp's NMOS alone with its gate, source and bulk at
# 0 and its drain at VDD, from its own ngspice run
proc hand_nmos_off {header vdd} {
    lassign [device pc_clamp XMN1] line
    set words [regexp -all -inline {\S+} $line]
    set folder [file join $::scratch nmos_alone]
    file mkdir $folder
    write_file [file join $folder deck.sp] [join [list \
        "* NMOS of pc_clamp alone, Vgs = 0, Vds = $vdd V" \
        ".include $header" \
        "vdrain drain 0 $vdd" \
        "xnmos drain 0 0 0 [join [lrange $words 4 end]]" \
        ".control" "set num_threads=1" "op" \
        "let current = -i(vdrain)" \
        "echo \"vires current \$&current\"" \
        "quit" ".endc" ".end" ""] \n]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
    try {
        set log [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1"]
    } finally {
        if {$saved eq ""} {
            unset ::env(PDK)
        } else {
            set ::env(PDK) $saved
        }
    }
    if {![regexp -line {^vires current (\S+)$} $log -> current] || ![char::number $current]} {
        return -code error "the NMOS alone printed no current"
    }
    return $current
}

# Header of the typical corner, as signoff writes it
proc typ_header {} {
    set lines [list "* typ_1p20V_25C"]
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                            cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib [file join $::models $file] $section"
    }
    lappend lines ".include [file join $::models sg13g2_bondpad.lib]" ".option seed=1" \
        ".temp $::hand_temp" ".param vdd=$::hand_vdd"
    return [write_file [file join $::scratch typ_header.spice] [join $lines \n]\n]
}

# Output of the bench at typ on the schematic, run once for both checks
proc typ_bench {} {
    if {![info exists ::typ_output]} {
        set netlist [write_file [file join $::scratch pc_clamp_schematic.spice] \
            [chain::read_text [file join $::repo cells pc_clamp pc_clamp.spice]]]
        lassign [run_bench pc_clamp schematic PATH $::env(PATH) SIGNOFF_HEADER [typ_header] \
            SIGNOFF_NETLIST $netlist] status output
        if {$status != 0} {
            return -code error "the bench failed at typ: $output"
        }
        set ::typ_output $output
    }
    return $::typ_output
}

# "agrees" when a bench figure lies within a share of the hand figure
proc agreement {figure hand tolerance} {
    if {![char::number $figure]} {
        return "bench figure '$figure'"
    }
    set error [expr {abs($figure - $hand) / abs($hand)}]
    if {$error <= $tolerance} {
        return agrees
    }
    return [format "bench %s against hand %.4f (%.1f%%)" $figure $hand [expr {100 * $error}]]
}

test dc-hand-leakage "leakage at typ against the NMOS alone and the diode" -body {
    set nmos [hand_nmos_off [typ_header] $hand_vdd]
    set hand [clamp::larger_magnitude [hand_diode_reverse $hand_temp] $nmos]
    agreement [figure [typ_bench] leakage_na] [expr {$hand * 1e9}] $leakage_tolerance
} -result agrees

test dc-hand-positive "positive clamp at typ against the diode equation" -body {
    set hand [hand_positive $hand_current $hand_temp]
    agreement [figure [typ_bench] positive_v] $hand $positive_tolerance
} -result agrees

file delete -force $scratch
cleanupTests
