# ------------------------------------------------------------------------------
# energy.test              Tests of the energy bench integrals
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo        [file dirname [file dirname [file normalize [info script]]]]
set case_folder [file join $repo tests cases energy]
set pi          [expr {acos(-1)}]
set vdd         1.20

# engine.tcl, sourced by the bench, sets PDK and the background error handler
# for the whole interpreter, so both are put back for the files that follow.
set saved_bgerror [interp bgerror {}]
set saved_pdk     [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
set saved_vdd     [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : ""}]
set saved_workers [expr {[info exists env(VIRES_WORKERS)] ? $env(VIRES_WORKERS) : ""}]

source [file join $repo bench energy_flop.tcl]

interp bgerror {} $saved_bgerror
if {$saved_pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) $saved_pdk
}
set env(SIGNOFF_VDD) $vdd
set saved_bench [list $bench::pc_capacitance $bench::late_delay $bench::probes]
set bench::pc_capacitance 2.479e-15

# "ok" when value lies within a relative tolerance of expected
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# Times and values of a lambda of time, from start to stop in steps
proc sampled {function start stop step} {
    set times  {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * $step}]
        lappend times $t
        lappend values [apply $function $t]
    }
    return [list $times $values]
}

# Bench wave over the bench's cycles and one step more, PC an ideal sine from
# its trough. Each current and the D voltage are lambdas of time and v(pc).
proc sine_wave {pc_current cell_current d_volts d_current} {
    set period [expr {1.0 / $bench::frequency}]
    set step   [expr {$period / 200}]
    set omega  [expr {2 * $::pi / $period}]
    set wave   [dict create]
    foreach name {time v(pc) i(vpc) i(vcell) v(d) i(vsense)} {
        dict set wave $name {}
    }
    for {set k 0} {$k <= $bench::cycles * 200 + 1} {incr k} {
        set t [expr {$k * $step}]
        set v [expr {$::vdd / 2 * (1 - cos($omega * $t))}]
        dict lappend wave time      $t
        dict lappend wave v(pc)     $v
        dict lappend wave i(vpc)    [apply $pc_current $t $v]
        dict lappend wave i(vcell)  [apply $cell_current $t $v]
        dict lappend wave v(d)      [apply $d_volts $t $v]
        dict lappend wave i(vsense) [apply $d_current $t $v]
    }
    return $wave
}

# Tank wave from a PC peak at time zero to one cycle past the bench's, the
# swing decaying with time constant decay, a constant current drawn from the
# VDD/2 source, and a coil current that is a lambda of time.
proc tank_wave {decay source_current {coil_current ""}} {
    if {$coil_current eq ""} {
        set coil_current [list t "expr {-$source_current}"]
    }
    set period [expr {1.0 / $bench::frequency}]
    set step   [expr {$period / 200}]
    set omega  [expr {2 * $::pi / $period}]
    set wave   [dict create]
    foreach name {time v(pc) i(vmid) i(vcoil) i(vcell) v(d) i(vsense)} {
        dict set wave $name {}
    }
    for {set k 0} {$k <= ($bench::cycles + 1) * 200} {incr k} {
        set t [expr {$k * $step}]
        dict lappend wave time      $t
        dict lappend wave v(pc)     [expr {$::vdd / 2 * (1 + exp(-$t / $decay) * cos($omega * $t))}]
        dict lappend wave i(vmid)   [expr {-$source_current}]
        dict lappend wave i(vcoil)  [apply $coil_current $t]
        dict lappend wave i(vcell)  0.0
        dict lappend wave v(d)      0.0
        dict lappend wave i(vsense) 0.0
    }
    return $wave
}

set zero {{t v} {expr {0.0}}}

# ------------------------------------------------------------------------------
# Integral
# ------------------------------------------------------------------------------

set times {0 1 2 3 4 5 6 7 8 9 10}

test energy-integral-constant "constant between samples" -body {
    set values [lrepeat [llength $times] 2.0]
    near [energy::integral $times $values 0.25 7.5] 14.5 1e-12
} -result ok

test energy-integral-linear "linear between samples" -body {
    set values [lmap t $times {expr {3.0 * $t + 1.0}}]
    set expected [expr {1.5 * (8.6 * 8.6 - 0.3 * 0.3) + (8.6 - 0.3)}]
    near [energy::integral $times $values 0.3 8.6] $expected 1e-12
} -result ok

test energy-integral-empty-window "window of no width" -body {
    energy::integral $times [lrepeat [llength $times] 2.0] 4.5 4.5
} -result 0.0

# One-step windows past a cycle boundary of 1 + sin(2 pi t / T)
set period 3e-9
set step   [expr {$period / 400}]
set offset [sampled {t {expr {1 + sin(2 * $::pi * $t / $::period)}}} 0.0 [expr {3 * $period}] $step]

test energy-integral-past-cycle "T to 2T plus one step" -body {
    set stop [expr {2 * $period + $step}]
    set expected [expr {$period + $step + $period / (2 * $pi) * (1 - cos(2 * $pi * $step / $period))}]
    near [energy::integral {*}$offset $period $stop] $expected 1e-6
} -result ok

test energy-integral-inside-cycle "T plus a little to 2T" -body {
    set start [expr {$period + 0.3 * $step}]
    set expected [expr {2 * $period - $start + $period / (2 * $pi) * (cos(2 * $pi * $start / $period) - 1)}]
    near [energy::integral {*}$offset $start [expr {2 * $period}]] $expected 1e-6
} -result ok

# ngspice writes time to nine significant digits, so a run to 20 periods at
# 900 MHz ends at 2.22222222e-08, short of the stop the bench asks for.
test energy-integral-rounded-end "window to a run's end at 900 MHz" -body {
    set stop [expr {20 * (1.0 / 900e6)}]
    near [energy::integral {0.0 1.11111111e-08 2.22222222e-08} {1.0 1.0 1.0} 0.0 $stop] $stop 1e-6
} -result ok

# Refused windows and traces
foreach {name                 trace_times  trace_values  start  stop  message} {
    before-trace              {0 1 2}      {1 1 1}       -0.5   1.0   "*outside the trace*"
    after-trace               {0 1 2}      {1 1 1}       1.0    2.5   "*outside the trace*"
    wholly-outside            {0 1 2}      {1 1 1}       3.0    4.0   "*outside the trace*"
    reversed                  {0 1 2}      {1 1 1}       1.5    0.5   "*ends before it starts*"
    unequal-lengths           {0 1 2}      {1 1}         0.5    1.5   "*matching times and values*"
    single-point              {0}          {1}           0.0    0.0   "*matching times and values*"
} {
    test energy-integral-$name "refused: $name" -body {
        energy::integral $trace_times $trace_values $start $stop
    } -returnCodes error -match glob -result $message
}

# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

# Each half of sin(2 pi t / T) holds T / pi, the falling half negative.
set sine [sampled {t {expr {sin(2 * $::pi * $t / $::period)}}} 0.0 [expr {3 * $period}] [expr {$period / 1000}]]

foreach {name        first  last} {
    three-cycles     0      3
    middle-cycle     1      2
} {
    test energy-halves-$name "halves of a sine power, cycles $first to $last" -body {
        lassign [energy::halves {*}$sine $period $first $last] rising falling
        set expected [expr {($last - $first) * $period / $pi}]
        list [near $rising $expected 1e-4] [near $falling [expr {-$expected}] 1e-4]
    } -result {ok ok}
}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

test energy-read-good "good file" -body {
    set wave [energy::read_wave [file join $case_folder good.txt]]
    list [dict keys $wave] [llength [energy::column $wave time]] [lindex [energy::column $wave i(vpc)] end]
} -result {{time v(pc) i(vpc)} 4 -3.94388303e-09}

test energy-read-no-vector "vector the file lacks" -body {
    energy::column [energy::read_wave [file join $case_folder good.txt]] i(vmid)
} -returnCodes error -result "the waveform has no vector i(vmid)"

foreach {name          file               message} {
    missing            absent.txt         "no waveform *"
    empty              empty.txt          "* holds no waveform"
    one-row            one_row.txt        "* holds no waveform"
    short-row          short_row.txt      "* line 3: 2 values for 3 vectors"
    nan                nan.txt            "* line 3: 'nan' is not a number"
    double-point       double_point.txt   "* line 3: '1.2.3' is not a number"
    backwards          backwards.txt      "* line 4: time runs backwards"
    log-text           log_text.txt       "* has no vector names"
} {
    test energy-read-$name "refused file: $name" -body {
        energy::read_wave [file join $case_folder $file]
    } -returnCodes error -match glob -result $message
}

foreach file {absent.txt log_text.txt nan.txt} {
    test energy-read-integral-[file rootname $file] "no integral from $file" -body {
        set wave [energy::read_wave [file join $case_folder $file]]
        set times [energy::column $wave time]
        energy::integral $times [energy::column $wave v(pc)] [lindex $times 0] [lindex $times end]
    } -returnCodes error -match glob -result "*"
}

# ------------------------------------------------------------------------------
# Quoted idle figure
# ------------------------------------------------------------------------------

foreach {name            idle_0    idle_1    result} {
    d0-larger            2.5e-16   1.5e-16   {2.5e-16 0}
    d1-larger            1.5e-16   2.5e-16   {2.5e-16 1}
    equal                3e-16     3e-16     {3e-16 0}
    equal-spelled-apart  3e-16     3.0e-16   {3e-16 0}
    negative             -1e-17    -2e-17    {-1e-17 0}
} {
    test energy-quoted-idle-$name "quoted idle: $name" -body {
        bench::quoted_idle $idle_0 $idle_1
    } -result $result
}

foreach {name            first     second} {
    nan-first            nan       1e-16
    text-second          1e-16     abc
    empty                {}        1e-16
    double-point         1.2.3     1e-16
} {
    test energy-larger-$name "larger refuses: $name" -body {
        energy::larger $first $second
    } -returnCodes error -match glob -result "larger of *"

    test energy-quoted-idle-refused-$name "quoted idle refuses: $name" -body {
        bench::quoted_idle $second $first
    } -returnCodes error -match glob -result "larger of *"
}

# ------------------------------------------------------------------------------
# Peaks
# ------------------------------------------------------------------------------

set peak_step [expr {$period / 100}]
set ringing   [sampled {t {expr {exp(-$t / (10 * $::period)) * cos(2 * $::pi * $t / $::period)}}} \
                   0.0 [expr {5.25 * $period}] $peak_step]

test energy-peaks-decaying "peaks of a decaying cosine at multiples of T" -body {
    set found [energy::peaks {*}$ringing 0.2]
    set misses {}
    foreach at $found k {0 1 2 3 4 5} {
        if {$at eq "" || $k eq "" || abs($at - $k * $period) > $peak_step} {
            lappend misses "$k: $at"
        }
    }
    list [llength $found] $misses
} -result {6 {}}

test energy-peaks-below-floor "no peaks under the floor" -body {
    energy::peaks {*}$ringing 1.5
} -result {}

# ------------------------------------------------------------------------------
# Supply account
# ------------------------------------------------------------------------------

set bench_period [expr {1.0 / $bench::frequency}]
set omega        [expr {2 * $pi * $bench::frequency}]
set pc_load      20e-15
set resistance   1e3
set measured     [expr {$bench::cycles - $bench::settle}]

# i(vpc) is the current into the source's positive pin, so a load that draws
# current from PC shows it negative.
set capacitor [list {t v} "expr {-$pc_load * $vdd / 2 * $omega * sin($omega * \$t)}"]
set resistor  [list {t v} "expr {-\$v / $resistance}"]

test energy-supply-capacitor "pure capacitor on PC" -body {
    lassign [bench::supply_account [sine_wave $capacitor $zero $zero $zero]] energy delivered returned
    set stored [expr {0.5 * $pc_load * $vdd * $vdd}]
    list [expr {abs($energy) < 1e-3 * $stored}] \
        [near $delivered [expr {$measured * $stored}] 1e-3] \
        [near [expr {$returned / $delivered}] 1.0 1e-3]
} -result {1 ok ok}

test energy-supply-resistor "resistor on PC" -body {
    set energy [lindex [bench::supply_account [sine_wave $resistor $zero $zero $zero]] 0]
    set mean_square [expr {3.0 / 8.0 * $vdd * $vdd}]
    near $energy [expr {$mean_square / $resistance * $bench_period}] 1e-3
} -result ok

test energy-supply-vdd-and-d "cell VDD current counted, D pin power taken off" -body {
    set cell_current {{t v} {expr {-2e-6}}}
    set d_volts      {{t v} {expr {1.2}}}
    set d_current    {{t v} {expr {0.5e-6}}}
    set energy [lindex [bench::supply_account [sine_wave $capacitor $cell_current $d_volts $d_current]] 0]
    set expected [expr {($vdd * 2e-6 - 1.2 * 0.5e-6) * $bench_period}]
    near $energy $expected 1e-3
} -result ok

# ------------------------------------------------------------------------------
# Resonant account
# ------------------------------------------------------------------------------

test energy-resonant-lossless "lossless tank, no source charge" -body {
    set energy [bench::resonant_account [tank_wave 1e300 0.0]]
    expr {abs($energy) < 1e-24}
} -result 1

test energy-resonant-decaying "decaying tank with source charge" -body {
    set decay [expr {100 * $bench_period}]
    set energy [bench::resonant_account [tank_wave $decay 1e-6]]
    set first [expr {$vdd / 2 * (1 + exp(-$bench::settle * $bench_period / $decay))}]
    set last  [expr {$vdd / 2 * (1 + exp(-$bench::cycles * $bench_period / $decay))}]
    set stored_drop [expr {0.5 * $bench::tank * ($first * $first - $last * $last)}]
    set expected [expr {$vdd / 2 * 1e-6 * $bench_period + $stored_drop / $measured}]
    near $energy $expected 1e-6
} -result ok

test energy-resonant-coil "coil energy at the peaks counted with the capacitor's" -body {
    set start [expr {$bench::settle * $bench_period}]
    set stop  [expr {$bench::cycles * $bench_period}]
    set slope [expr {2e-6 / $stop}]
    set energy [bench::resonant_account [tank_wave 1e300 0.0 [list t "expr {$slope * \$t}"]]]
    set rise [expr {0.5 * [bench::coil] * $slope * $slope * ($stop * $stop - $start * $start)}]
    near $energy [expr {-$rise / $measured}] 1e-6
} -result ok

# ------------------------------------------------------------------------------
# Tank coil
# ------------------------------------------------------------------------------

# By hand: omega = 2 pi 333.333 MHz = 2.0944e9 /s, omega^2 = 4.3865e18 /s^2,
# times 10 pF + 2.479 fF gives 4.3876e7 /H, so the coil is 22.792 nH.
test energy-coil-hand "loaded tank coil against the hand value" -body {
    near [bench::coil_inductance 333.333333e6 [expr {10e-12 + 2.479e-15}]] 22.792e-9 1e-4
} -result ok

test energy-coil-bench "bench coil from the tank and the PC pin" -body {
    near [bench::coil] 22.792e-9 1e-4
} -result ok

test energy-coil-unread "no coil before the PC pin is read" -body {
    set saved $bench::pc_capacitance
    set bench::pc_capacitance ""
    set status [catch bench::coil message]
    set bench::pc_capacitance $saved
    list $status $message
} -result {1 {the PC pin capacitance that sizes the coil was not read}}

foreach {name            frequency      capacitance  status} {
    tiny-capacitance     333.333333e6   1e-21        0
    zero-capacitance     333.333333e6   0            1
    negative-capacitance 333.333333e6   -1e-15       1
    zero-frequency       0              1e-12        1
    text-capacitance     333.333333e6   abc          1
} {
    test energy-coil-$name "coil for $frequency Hz and $capacitance F" -body {
        catch {bench::coil_inductance $frequency $capacitance}
    } -result $status
}

# ------------------------------------------------------------------------------
# Tank lock
# ------------------------------------------------------------------------------

# PC of a tank over the bench's cycles and one more, peaking at each k T plus
# a shift, at VDD less a droop; shifts and droops are dicts by k.
proc shifted_tank {shifts droops} {
    set period [expr {1.0 / $bench::frequency}]
    set times  {}
    set values {}
    for {set k 0} {$k <= $bench::cycles + 1} {incr k} {
        set at [expr {$k * $period + ([dict exists $shifts $k] ? [dict get $shifts $k] : 0.0)}]
        set peak [expr {$::vdd * (1 - ([dict exists $droops $k] ? [dict get $droops $k] : 0.0))}]
        if {$k > 0} {
            lappend times [expr {($k - 0.5) * $period}]
            lappend values 0.0
            lappend times [expr {$at - 1e-12}]
            lappend values [expr {$peak - 0.01}]
        }
        lappend times $at [expr {$at + 1e-12}]
        lappend values $peak [expr {$peak - 0.01}]
    }
    return [dict create time $times v(pc) $values]
}

test energy-lock-ideal "tank on the pattern's period" -body {
    lassign [bench::tank_lock [tank_wave 1e300 0.0]] shift droop
    list [expr {$shift < 1e-15}] [expr {$droop < 1e-12}]
} -result {1 1}

test energy-lock-decaying "droop of a decaying tank at its last peak" -body {
    lassign [bench::tank_lock [tank_wave [expr {100 * $bench_period}] 0.0]] shift droop
    near $droop [expr {(1 - exp(-$bench::cycles / 100.0)) / 2}] 1e-9
} -result ok

foreach {name                shifts                  droops              result} {
    just-inside              {12 59e-12}             {}                  {59e-12 0}
    later-larger             {6 30e-12 14 -50e-12}   {6 0.01 14 0.03}    {50e-12 0.03}
    earlier-larger           {6 -50e-12 14 30e-12}   {6 0.03 14 0.01}    {50e-12 0.03}
    settling-ignored         {2 200e-12}             {2 0.2}             {0 0}
} {
    test energy-lock-$name "tank lock: $name" -body {
        lassign [bench::tank_lock [shifted_tank $shifts $droops]] shift droop
        lassign $result expected_shift expected_droop
        list [expr {abs($shift - $expected_shift) < 1e-16}] [expr {abs($droop - $expected_droop) < 1e-12}]
    } -result {1 1}
}

foreach {name                shifts} {
    just-past                {12 61e-12}
    just-past-early          {4 -61e-12}
    just-past-last           {20 61e-12}
} {
    test energy-lock-$name "tank lock refused: $name" -body {
        bench::tank_lock [shifted_tank $shifts {}]
    } -returnCodes error -match glob -result "the tank's peaks moved 61.0 ps from the D pattern's, more than 2% of a period"
}

test energy-lock-few-peaks "tank that stops ringing" -body {
    set wave [shifted_tank {} {}]
    dict set wave time [lrange [dict get $wave time] 0 41]
    dict set wave v(pc) [lrange [dict get $wave v(pc)] 0 41]
    bench::tank_lock $wave
} -returnCodes error -result "the tank made 10 peaks, too few for 20 cycles"

# ------------------------------------------------------------------------------
# PC pin capacitance
# ------------------------------------------------------------------------------

foreach {name        file                        result} {
    picofarad        pc_pin_pf.lib               ok
    femtofarad       pc_pin_ff.lib               ok
} {
    test energy-pin-$name "PC pin capacitance in $name" -body {
        set library [libread::read_corner [file join $case_folder $file] typ_1p20V_25C]
        near [bench::pin_capacitance $library pterf_1 PC] 2.479e-15 1e-9
    } -result $result
}

foreach {name        file                        message} {
    no-capacitance   pc_pin_no_capacitance.lib   "pin (PC) has no capacitance"
    garbled          pc_pin_garbled.lib          "pterf_1/PC has capacitance '0.00247.9'"
    zero             pc_pin_zero.lib             "pterf_1/PC has capacitance '0'"
    unit             pc_pin_unit.lib             "capacitive_load_unit '1 kohm' is not a count of ff or pf"
} {
    test energy-pin-$name "PC pin capacitance refused: $name" -body {
        set library [libread::read_corner [file join $case_folder $file] typ_1p20V_25C]
        bench::pin_capacitance $library pterf_1 PC
    } -returnCodes error -result $message
}

test energy-pin-no-pin "cell without the pin" -body {
    set library [libread::read_corner [file join $case_folder pc_pin_pf.lib] typ_1p20V_25C]
    bench::pin_capacitance $library pterf_1 CLK
} -returnCodes error -result "expected one pin (CLK), found 0"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

foreach {name         values           result} {
    rise-then-fall    {0 1.2 0}        {0.5 rise 1.5 fall}
    fall-then-rise    {1.2 0 1.2}      {0.5 fall 1.5 rise}
    touch-from-below  {0 0.6 0}        {1.0 rise 1.0 fall}
    touch-from-above  {1.2 0.6 1.2}    {}
} {
    test energy-crossings-$name "50% crossings: $name" -body {
        energy::crossings {0 1 2} $values 0.6
    } -result $result
}

foreach {name         times     values        message} {
    text-value        {0 1 2}   {0 abc 1.2}   "trace point '1' 'abc' is not a number"
    nan-time          {0 nan 2} {0 0.6 1.2}   "trace point 'nan' '0.6' is not a number"
    unequal           {0 1 2}   {0 1.2}       "a trace needs matching times and values"
    single-point      {0}       {0}           "a trace needs matching times and values"
} {
    test energy-crossings-$name "crossings refused: $name" -body {
        energy::crossings $times $values 0.6
    } -returnCodes error -result $message
}

# ------------------------------------------------------------------------------
# Output delay
# ------------------------------------------------------------------------------

# Q from 0 V over the bench's cycles. Each cycle lists the times after its
# PC midpoint at which Q flips, each flip a 10 ps ramp. The midpoint lies
# edge periods after the sine's trough, a quarter for the rising one and
# three quarters for the falling one.
proc q_wave {flips {edge 0.25}} {
    set period [expr {1.0 / $bench::frequency}]
    set times  {0.0}
    set values {0.0}
    set level  0
    set cycle  0
    foreach offsets $flips {
        foreach offset $offsets {
            set at [expr {$cycle * $period + $edge * $period + $offset}]
            lappend times [expr {$at - 5e-12}] [expr {$at + 5e-12}]
            lappend values [expr {$level * $::vdd}] [expr {(1 - $level) * $::vdd}]
            set level [expr {1 - $level}]
        }
        incr cycle
    }
    lappend times [expr {($bench::cycles + 1) * $period}]
    lappend values [expr {$level * $::vdd}]
    return [dict create time $times v(q) $values]
}

# Q rising 500 ps and falling 400 ps after every edge, with one cycle changed
proc q_flips {{cycle -1} {offsets {}}} {
    set flips {}
    for {set k 0} {$k < $bench::cycles} {incr k} {
        lappend flips [expr {$k % 2 ? 400e-12 : 500e-12}]
    }
    if {$cycle >= 0} {
        lset flips $cycle $offsets
    }
    return $flips
}

proc tq_ps {wave {cell pterf_1}} {
    expr {[bench::output_delay $wave $::vdd $cell] * 1e12}
}

# Cycle 10 rises and cycle 11 falls; a flip 6 ps from either end of a
# cycle's window is just inside or just outside it.
set period_ps    [expr {1e12 / $bench::frequency}]
set inside_end   [expr {($period_ps - 6) * 1e-12}]
set outside_end  [expr {($period_ps + 6) * 1e-12}]

foreach {cell edge prefix} {pterf_1 0.25 energy-tq nterf_1 0.75 energy-tq-nterf} {
    foreach {name               cycle  offsets                        expected} {
        both-edges              -1     {}                             450.0
        rise-glitch-first       10     {300e-12 310e-12 500e-12}      437.5
        fall-glitch-first       11     {300e-12 310e-12 400e-12}      443.75
        just-after-edge         10     6e-12                          {450.0 - 494.0 / 16}
        just-inside-cycle       10     $inside_end                    {450.0 + ($period_ps - 506) / 16}
    } {
        test $prefix-$name "Tq of $cell: $name" -body {
            near [tq_ps [q_wave [q_flips $cycle [subst $offsets]] $edge] $cell] [expr $expected] 1e-9
        } -result ok
    }

    set no_crossing "Q made no 50% crossing in the cycle after the PC edge of cycle 10"
    foreach {name               cycle  offsets} {
        missing-crossing        10     {}
        just-before-edge        10     -6e-12
        just-past-cycle         10     $outside_end
    } {
        test $prefix-$name "Tq of $cell refused: $name" -body {
            tq_ps [q_wave [q_flips $cycle [subst $offsets]] $edge] $cell
        } -returnCodes error -result $no_crossing
    }
}

# Q that flips 450 ps after every midpoint of one sense, measured from the
# other sense's, reads half a period too long.
foreach {name               sense    cell     expected} {
    rising-as-rising        rising   pterf_1  450.0
    falling-as-falling      falling  nterf_1  450.0
    falling-as-rising       falling  pterf_1  {$period_ps / 2 + 450.0}
    rising-as-falling       rising   nterf_1  {$period_ps / 2 + 450.0}
} {
    test energy-tq-edge-$name "Tq of $cell, Q timed from the $sense midpoints" -body {
        set edge [dict get {rising 0.25 falling 0.75} $sense]
        near [tq_ps [q_wave [lrepeat [expr {$bench::cycles + 1}] 450e-12] $edge] $cell] [expr $expected] 1e-9
    } -result ok
}

foreach {name          cell} {
    other-cell        pterf_2
    upper-case        PTERF_1
    empty             {}
} {
    test energy-tq-cell-$name "Tq refused for cell '$cell'" -body {
        tq_ps [q_wave [q_flips]] $cell
    } -returnCodes error -result "unknown cell '$cell'"
}

test energy-tq-rises-only "Q that rises after every edge and falls late" -body {
    tq_ps [q_wave [lrepeat $bench::cycles [list 400e-12 [expr {($period_ps - 100) * 1e-12}]]]]
} -returnCodes error -result "Q made no fall after a PC edge"

test energy-tq-flat "Q that never moves" -body {
    tq_ps [q_wave [lrepeat $bench::cycles {}]]
} -returnCodes error -result "Q made no 50% crossing in the cycle after the PC edge of cycle 4"

test energy-tq-garbled "Q trace with a word in it" -body {
    set wave [q_wave [q_flips]]
    dict set wave v(q) [lreplace [dict get $wave v(q)] 7 7 abc]
    tq_ps $wave
} -returnCodes error -match glob -result "trace point * 'abc' is not a number"

test energy-tq-short "Q trace shorter than its time" -body {
    set wave [q_wave [q_flips]]
    dict set wave v(q) [lrange [dict get $wave v(q)] 1 end]
    tq_ps $wave
} -returnCodes error -result "a trace needs matching times and values"

test energy-tq-no-vector "waveform without Q" -body {
    tq_ps [dict remove [q_wave [q_flips]] v(q)]
} -returnCodes error -result "the waveform has no vector v(q)"

# ------------------------------------------------------------------------------
# Error against a reference
# ------------------------------------------------------------------------------

test energy-error-zero-reference "reference of zero refused" -body {
    energy::error_pct 1.0 0.0
} -returnCodes error -result "reference of zero"

foreach {name            figure    reference  above_two} {
    just-past            102.01    100        1
    just-past-below      97.99     100        1
    on-limit             98        100        0
    negative-reference   -102.01   -100       1
} {
    test energy-error-$name "error_pct $figure against $reference" -body {
        expr {[energy::error_pct $figure $reference] > 2}
    } -result $above_two
}

# ------------------------------------------------------------------------------
# Solver settings of the kit cell's runs
# ------------------------------------------------------------------------------

# A stand-in ngspice aborts every deck whose options are not the accepted
# ones, and otherwise echoes the figure the bench waits for.
set ladder_folder [file join $repo build scratch energy_ladder]
file delete -force $ladder_folder
file mkdir $ladder_folder
set fake_ngspice [file join $ladder_folder fake_ngspice]
set channel [open $fake_ngspice w]
puts $channel {#!/usr/bin/env tclsh
set deck [read [open [lindex $argv end]]]
if {[string first $env(ACCEPTED) $deck] >= 0} {
    puts "vires done 1"
} else {
    puts "doAnalyses: TRAN:  Timestep too small; time = 1e-08"
    puts "tran simulation(s) aborted"
    puts "vires done 1"
}}
close $channel
file attributes $fake_ngspice -permissions 0755

proc ladder_run {accepted} {
    set ::env(ACCEPTED) $accepted
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) pterf_1.spice
    set ::env(SIGNOFF_CORNER) typ_1p20V_25C
    set saved [list $char::ngspice $char::rundir $char::workers]
    set handler [interp bgerror {}]
    interp bgerror {} char::background_error
    set char::ngspice $::fake_ngspice
    set char::rundir [file join $::ladder_folder runs]
    set char::workers 1
    set ::ladder_result ""
    set status [catch {
        char::run_all [list {set ::ladder_result [bench::simulate reference sg13g2_dfrbp_1 0 square]}]
    } message]
    lassign $saved char::ngspice char::rundir char::workers
    interp bgerror {} $handler
    return [expr {$status ? "error: $message" : $::ladder_result}]
}

foreach {name accepted result} {
    first-setting   {reltol=1e-4 abstol=1e-12 method=gear}   reference_0
    second-setting  {reltol=1e-5 abstol=1e-12 method=gear}   reference_1
    last-setting    {reltol=1e-6 abstol=1e-15}               reference_3
} {
    test energy-ladder-$name "kit cell run accepted at the $name" -body {
        ladder_run $accepted
    } -result $result
}

test energy-ladder-none "every setting aborted" -body {
    string match "error: *every solver setting*" [ladder_run nokit]
} -result 1

# ------------------------------------------------------------------------------
# D pattern of the decks
# ------------------------------------------------------------------------------

# Time of the first D change a deck asks of its driver, the middle of the
# first ramp of its PWL source.
proc first_change {text} {
    if {![regexp -line {^vin din 0 pwl\((.*)\)$} $text -> points]} {
        return "no PWL source"
    }
    return [expr {[lindex $points 2] + 25e-12}]
}

proc deck_text {pattern source {cell pterf_1}} {
    foreach {name value} [list SIGNOFF_CORNER typ_1p20V_25C SIGNOFF_HEADER header.spice SIGNOFF_NETLIST $cell.spice] {
        set saved($name) [expr {[info exists ::env($name)] ? $::env($name) : ""}]
        set ::env($name) $value
    }
    set status [catch {bench::deck case $cell $pattern $source} text]
    foreach name [array names saved] {
        if {$saved($name) eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $saved($name)
        }
    }
    return -code $status $text
}

# The sine starts at its trough and the tank at its peak, half a period on.
# nterf_1 captures half a period after pterf_1.
set bench::late_delay 0.45e-9
foreach {name                cell     pattern  source  expected} {
    sine-trough              pterf_1  toggle   sine    {$bench_period}
    tank-trough              pterf_1  toggle   tank    {1.5 * $bench_period}
    sine-late                pterf_1  late     sine    {1.25 * $bench_period + 0.45e-9}
    tank-late                pterf_1  late     tank    {1.75 * $bench_period + 0.45e-9}
    nterf-sine-peak          nterf_1  toggle   sine    {1.5 * $bench_period}
    nterf-tank-peak          nterf_1  toggle   tank    {2 * $bench_period}
    nterf-sine-late          nterf_1  late     sine    {1.75 * $bench_period + 0.45e-9}
    nterf-tank-late          nterf_1  late     tank    {2.25 * $bench_period + 0.45e-9}
} {
    test energy-deck-$name "first D change of $cell, $pattern on the $source" -body {
        near [first_change [deck_text $pattern $source $cell]] [expr $expected] 1e-9
    } -result ok
}

# Middles of all D ramps of a deck's PWL source
proc d_changes {text} {
    if {![regexp -line {^vin din 0 pwl\((.*)\)$} $text -> points]} {
        return -code error "no PWL source"
    }
    set found {}
    foreach {before - after -} [lrange $points 2 end] {
        lappend found [expr {($before + $after) / 2}]
    }
    return $found
}

# PC of a deck at a time, and whether it rises or falls there, from the
# deck's own sine source or from its tank, which starts at the peak its .ic
# sets and rings at the bench's frequency
proc pc_at {text at} {
    if {[regexp -line {^vpc pc 0 sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)$} $text -> offset amplitude frequency phase]} {
        set angle [expr {2 * $::pi * $frequency * $at + $phase * $::pi / 180}]
        return [list [expr {$offset + $amplitude * sin($angle)}] [expr {cos($angle) > 0 ? "rise" : "fall"}]]
    }
    if {[regexp -line {^\.ic v\(pc\)=(\S+)$} $text -> peak]} {
        set angle [expr {2 * $::pi * $bench::frequency * $at}]
        return [list [expr {$peak / 2 * (1 + cos($angle))}] [expr {sin($angle) > 0 ? "fall" : "rise"}]]
    }
    return -code error "no PC source"
}

# D changes of a deck that miss their place on PC: toggling ones must sit
# on a PC level, late ones late_delay after a PC midpoint of one sense. Also
# counts the changes and those not one period after the one before.
proc d_misses {text pattern place} {
    set period [expr {1.0 / $bench::frequency}]
    set changes [d_changes $text]
    set misses {}
    set previous ""
    foreach at $changes {
        if {$previous ne "" && abs($at - $previous - $period) > 1e-15} {
            lappend misses "[format %.4g $at]: [format %.4g [expr {$at - $previous}]] after the one before"
        }
        set previous $at
        if {$pattern eq "toggle"} {
            lassign [pc_at $text $at] level
            if {abs($level - $place) > 1e-6 * $::vdd} {
                lappend misses "[format %.4g $at]: PC at [format %.6f $level] V"
            }
        } else {
            lassign [pc_at $text [expr {$at - $bench::late_delay}]] level sense
            if {abs($level - $::vdd / 2) > 1e-4 || $sense ne $place} {
                lappend misses "[format %.4g $at]: PC at [format %.4f $level] V, $sense, late_delay before"
            }
        }
    }
    return [list [llength $changes] $misses]
}

# Toggling D at the PC troughs for pterf_1 and at the peaks for nterf_1,
# each a quarter period before the capturing midpoint; late D after the
# rising midpoints for pterf_1 and after the falling ones for nterf_1.
foreach {name                cell     pattern  source  place} {
    pterf-sine-toggle        pterf_1  toggle   sine    0.0
    pterf-tank-toggle        pterf_1  toggle   tank    0.0
    pterf-sine-late          pterf_1  late     sine    rise
    pterf-tank-late          pterf_1  late     tank    rise
    nterf-sine-toggle        nterf_1  toggle   sine    $vdd
    nterf-tank-toggle        nterf_1  toggle   tank    $vdd
    nterf-sine-late          nterf_1  late     sine    fall
    nterf-tank-late          nterf_1  late     tank    fall
} {
    test energy-deck-place-$name "every D change of $cell, $pattern on the $source" -body {
        d_misses [deck_text $pattern $source $cell] $pattern [subst $place]
    } -result [list $bench::cycles {}]
}

# The same decks read against the other cell's place must miss in every
# cycle, so that the check above would show a swapped edge.
foreach {name                cell     pattern  source  place} {
    nterf-toggle-as-pterf    nterf_1  toggle   sine    0.0
    pterf-toggle-as-nterf    pterf_1  toggle   tank    $vdd
    nterf-late-as-pterf      nterf_1  late     tank    rise
    pterf-late-as-nterf      pterf_1  late     sine    fall
} {
    test energy-deck-swapped-$name "D changes of $cell, $pattern on the $source, the other edge" -body {
        lassign [d_misses [deck_text $pattern $source $cell] $pattern [subst $place]] count misses
        list $count [llength $misses]
    } -result [list $bench::cycles $bench::cycles]
}
set bench::late_delay [lindex $saved_bench 1]

# A sine run ends as long after its last capturing midpoint for either cell,
# three quarters of a period and 20 ps, so that Tq of the last cycle can be
# measured; nterf_1 runs half a period longer.
foreach {name         cell            edge} {
    pterf             pterf_1         0.25
    nterf             nterf_1         0.75
} {
    test energy-deck-stop-$name "end of the $cell sine run after its last edge" -body {
        regexp -line {^tran 2p (\S+)n 0 2p$} [deck_text toggle sine $cell] -> stop
        set last [expr {($bench::cycles - 1 + $edge) * $bench_period}]
        near [expr {$stop * 1e-9 - $last}] [expr {0.75 * $bench_period + 20e-12}] 1e-5
    } -result ok
}

foreach {name          cell            pattern} {
    other-cell         pterf_2         toggle
    other-cell-idle    pterf_2         0
    upper-case         NTERF_1         late
} {
    test energy-deck-cell-$name "no deck of cell $cell" -body {
        deck_text $pattern sine $cell
    } -returnCodes error -result "unknown cell '$cell'"
}

test energy-deck-instance "the cell under test is instantiated by name" -body {
    lmap cell {pterf_1 nterf_1} {
        lindex [regexp -line -inline {^xdut .*$} [deck_text 0 sine $cell]] 0
    }
} -result {{xdut d pc q q_n vddc vss pterf_1} {xdut d pc q q_n vddc vss nterf_1}}

test energy-deck-tank-coil "tank deck holds the loaded coil" -body {
    regexp -line {^lpc coil pc (\S+) ic=0$} [deck_text toggle tank] -> coil
    near $coil 22.792e-9 1e-4
} -result ok

test energy-deck-tank-unread "no tank deck before the PC pin is read" -body {
    set bench::pc_capacitance ""
    set status [catch {deck_text toggle tank} message]
    set bench::pc_capacitance 2.479e-15
    list $status $message
} -result {1 {the PC pin capacitance that sizes the coil was not read}}

# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

proc workers_with {value} {
    if {$value eq "unset"} {
        unset -nocomplain ::env(VIRES_WORKERS)
    } else {
        set ::env(VIRES_WORKERS) $value
    }
    return [bench::workers]
}

test energy-workers-unset "one worker a core by default" -body {
    expr {[workers_with unset] == [exec nproc]}
} -result 1

foreach {name      value} {
    one            1
    three          3
} {
    test energy-workers-$name "VIRES_WORKERS $value" -body {
        workers_with $value
    } -result $value
}

foreach {name      value} {
    zero           0
    negative       -1
    fraction       2.5
    empty          {}
    word           all
} {
    test energy-workers-$name "VIRES_WORKERS refused: '$value'" -body {
        workers_with $value
    } -returnCodes error -result "VIRES_WORKERS '$value' is not a count of runs"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Exit status and standard error of the bench run with the given words
proc bench_command {words} {
    set status [catch {exec tclsh [file join $::repo bench energy_flop.tcl] {*}$words} message options]
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $message]
    }
    return [list $status $code $message]
}

set usage "energy_flop: usage: energy_flop.tcl CELL, CELL one of pterf_1, nterf_1"
foreach {name          words                  message} {
    no-cell            {}                     $usage
    two-cells          {pterf_1 nterf_1}      $usage
    other-cell         pterf_2                "energy_flop: unknown cell 'pterf_2', not one of pterf_1, nterf_1"
    kit-cell           sg13g2_dfrbp_1         "energy_flop: unknown cell 'sg13g2_dfrbp_1', not one of pterf_1, nterf_1"
    upper-case         PTERF_1                "energy_flop: unknown cell 'PTERF_1', not one of pterf_1, nterf_1"
    empty              {{}}                   "energy_flop: unknown cell '', not one of pterf_1, nterf_1"
} {
    test energy-command-$name "bench refuses: $name" -body {
        bench_command $words
    } -result [list 1 [subst $message]]
}

foreach {name          cell             expected} {
    pterf              pterf_1          0.25
    nterf              nterf_1          0.75
    kit-cell           sg13g2_dfrbp_1   0.25
} {
    test energy-capture-$name "capturing midpoint of $cell" -body {
        near [bench::capture_edge $cell $bench_period] [expr {$expected * $bench_period}] 1e-12
    } -result ok
}

test energy-capture-unknown "no capturing midpoint of an unknown cell" -body {
    bench::capture_edge pterf_2 $bench_period
} -returnCodes error -result "unknown cell 'pterf_2'"

# ------------------------------------------------------------------------------
# Tq of the bench against the Liberty
# ------------------------------------------------------------------------------

# The bench's active run at the typical corner, twelve cycles, on the
# extracted netlist. Its Tq, the mean of the rise and the fall of Q after the
# rising PC midpoints, must lie within 5% of the mean of the committed
# Liberty's cell_rise and cell_fall at the 333 MHz PC transition and the
# input capacitance of one sg13g2_inv_1, which the characteriser measured in
# runs of its own. Timing from the wrong PC edge is off by half a period.
test energy-tq-liberty "the active run's Tq against the typical Liberty" -body {
    set folder [file join $repo build scratch energy_tq]
    file delete -force $folder
    file mkdir $folder
    set saved [list $bench::cycles $bench::settle $bench::probes [array get env SIGNOFF_*]]
    bench::outside_signoff typ_1p20V_25C [file join $repo build extracted pterf_1.spice] $folder
    set bench::cycles 12
    set bench::settle 4
    set bench::probes {v(q)}
    try {
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [bench::deck tq pterf_1 toggle sine]
        close $channel
        file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set env(PDK) ihp-sg13g2
        exec sh -c "cd '$folder' && ngspice -b deck.sp > run.txt 2>&1"
        set tq [bench::output_delay [energy::read_wave [file join $folder wave.txt]] $vdd]
    } finally {
        lassign $saved bench::cycles bench::settle bench::probes signoff
        foreach name [array names env SIGNOFF_*] {
            unset env($name)
        }
        array set env $signoff
        if {$saved_pdk eq ""} {
            unset -nocomplain env(PDK)
        } else {
            set env(PDK) $saved_pdk
        }
    }

    set kit [libread::read_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set load [libread::attribute [libread::one [libread::one $kit cell sg13g2_inv_1] pin A] capacitance]
    set vires [libread::read_file [file join $repo lib vires_typ_1p20V_25C.lib]]
    set timing [libread::timing $vires pterf_1 Q PC rising_edge]
    set stated [expr {([libread::interpolate $timing cell_rise 0.886 $load]
                       + [libread::interpolate $timing cell_fall 0.886 $load]) / 2 * 1e-9}]
    near $tq $stated 0.05
} -result ok

# ------------------------------------------------------------------------------
# nterf_1 capture and Tq in a simulation
# ------------------------------------------------------------------------------

# The active run of nterf_1 at the typical corner, twelve cycles, on its
# schematic netlist, which holds no wiring, so that the check stands apart
# from the extraction. After each measured
# falling PC crossing of VDD/2 in the simulated wave, Q must reach the D
# that the cell's pin held at that crossing before the next rising one, and
# the bench's Tq must lie within 1% of the mean delay to the first Q
# crossing after those simulated crossings. Timing from the rising edge is
# off by half a period.
test energy-tq-nterf-simulated "nterf_1 capture and Tq on the falling PC crossings" -body {
    set folder [file join $repo build scratch energy_tq_nterf]
    file delete -force $folder
    file mkdir $folder
    set saved [list $bench::cycles $bench::settle $bench::probes [array get env SIGNOFF_*]]
    bench::outside_signoff typ_1p20V_25C [file join $repo cells nterf_1 nterf_1.spice] $folder
    set bench::cycles 12
    set bench::settle 4
    set bench::probes {v(q)}
    try {
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [bench::deck tq nterf_1 toggle sine]
        close $channel
        file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set env(PDK) ihp-sg13g2
        exec sh -c "cd '$folder' && ngspice -b deck.sp > run.txt 2>&1"
        set wave [energy::read_wave [file join $folder wave.txt]]
        set tq [bench::output_delay $wave $vdd nterf_1]

        set times [energy::column $wave time]
        set q [energy::column $wave v(q)]
        set d [energy::column $wave v(d)]
        set pc_crossings [energy::crossings $times [energy::column $wave v(pc)] [expr {$vdd / 2}]]
        set q_crossings [energy::crossings $times $q [expr {$vdd / 2}]]
        set falls [lmap {at sense} $pc_crossings {expr {$sense eq "fall" ? $at : [continue]}}]
        set misses {}
        set total 0.0
        foreach edge [lrange $falls $bench::settle [expr {$bench::cycles - 1}]] {
            set stored [expr {[energy::value_at $times $d $edge] > $vdd / 2}]
            set read [expr {[energy::value_at $times $q [expr {$edge + $bench_period / 2}]] > $vdd / 2}]
            if {$stored != $read} {
                lappend misses [format "%.3f ns: D %d, Q %d" [expr {$edge * 1e9}] $stored $read]
            }
            set after ""
            foreach {at sense} $q_crossings {
                if {$at > $edge} {
                    set after $at
                    break
                }
            }
            if {$after eq ""} {
                lappend misses [format "%.3f ns: no Q crossing after it" [expr {$edge * 1e9}]]
                continue
            }
            set total [expr {$total + $after - $edge}]
        }
        set simulated [expr {$total / ($bench::cycles - $bench::settle)}]
    } finally {
        lassign $saved bench::cycles bench::settle bench::probes signoff
        foreach name [array names env SIGNOFF_*] {
            unset env($name)
        }
        array set env $signoff
        if {$saved_pdk eq ""} {
            unset -nocomplain env(PDK)
        } else {
            set env(PDK) $saved_pdk
        }
    }
    list [llength $falls] $misses [near $tq $simulated 0.01]
} -result {12 {} ok}

# ------------------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------------------

if {$saved_vdd eq ""} {
    unset -nocomplain env(SIGNOFF_VDD)
} else {
    set env(SIGNOFF_VDD) $saved_vdd
}
if {$saved_workers eq ""} {
    unset -nocomplain env(VIRES_WORKERS)
} else {
    set env(VIRES_WORKERS) $saved_workers
}
lassign $saved_bench bench::pc_capacitance bench::late_delay bench::probes

cleanupTests
