# ------------------------------------------------------------------------------
# full_sine.test           Tests of the full-sine delay bench
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set repo     [file dirname [file dirname [file normalize [info script]]]]
set bench    [file join $repo bench full_sine.tcl]
set cases    [file join $repo tests cases full_sine]
set scratch  [file join /tmp full_sine_test_[pid]]
set models   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set typical  typ_1p20V_25C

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
file mkdir $scratch

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc committed {corner} {
    return [chain::read_text [file join $::repo lib vires_$corner.lib]]
}

# A Liberty text as a library of the typical corner, through a file
proc library_of {text} {
    set path [write_file [file join $::scratch edited.lib] $text]
    return [libread::read_corner $path $::typical]
}

# ------------------------------------------------------------------------------
# Limit share
# ------------------------------------------------------------------------------

# 5% of 1 ns is 50 ps; 5% of 20 ps is 1 ps, below the 2 ps floor; at 40 ps
# both are 2 ps
foreach {name simulated stated share} {
    at-5-above          1.05      1.0    1.0000
    past-5-above        1.0501    1.0    1.0020
    at-5-below          0.95      1.0    1.0000
    past-5-below        0.9499    1.0    1.0020
    equal               0.7       0.7    0.0000
    floor-inside-above  0.0219    0.02   0.9500
    floor-past-above    0.0221    0.02   1.0500
    floor-inside-below  0.0181    0.02   0.9500
    floor-past-below    0.0179    0.02   1.0500
    both-limits         0.042     0.04   1.0000
} {
    test full-share-$name "share of the limit, ngspice $simulated against Liberty $stated" -body {
        format %.4f [full::limit_share $simulated $stated]
    } -result $share
}

foreach {name simulated stated message} {
    garbled-simulated  abc   1.0   {'abc' is not a figure}
    garbled-stated     1.0   nan   {'nan' is not a figure}
    empty-simulated    ""    1.0   {'' is not a figure}
    zero-stated        1.0   0     {Liberty figure 0 is not a time}
    negative-stated    1.0   -0.2  {Liberty figure -0.2 is not a time}
} {
    test full-share-$name "share of the limit refused: $name" -body {
        full::limit_share $simulated $stated
    } -returnCodes error -result $message
}

# ------------------------------------------------------------------------------
# Completed capture
# ------------------------------------------------------------------------------

# At 1.2 V the rails' 10% bands end at 0.12 and 1.08 V
foreach {name q q_n new result} {
    one-at-bands      1.08    0.12    1  1
    one-q-low         1.0799  0.12    1  0
    one-q_n-high      1.08    0.1201  1  0
    one-reversed      0.12    1.08    1  0
    zero-at-bands     0.12    1.08    0  1
    zero-q-high       0.1201  1.08    0  0
    zero-q_n-low      0.12    1.0799  0  0
    zero-reversed     1.08    0.12    0  0
} {
    test full-complete-$name "capture of $new with Q $q V, Q_N $q_n V" -body {
        full::completed $q $q_n $new 1.2
    } -result $result
}

test full-complete-garbled "a voltage that is no number" -body {
    full::completed 1.2 x 1 1.2
} -returnCodes error -result {'x' is not a voltage}

# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

test full-figures-committed "loads, index and figures of the committed typical Liberty" -body {
    set text [committed $typical]
    set library [library_of $text]
    set figures [full::figures $library nterf_1]
    set timing [libread::timing $library nterf_1 Q PC falling_edge]
    set load [dict get $figures load Q]
    set index [lindex [libread::grid $timing cell_fall] 0]
    list [dict get $figures capture] [expr {$index eq [dict get $figures transitions]}] \
        [expr {$load == [libread::attribute [libread::one [libread::one $library cell nterf_1] pin Q] max_capacitance]}] \
        [expr {[dict get $figures [lindex $index 1] 0 Q delay] == [libread::interpolate $timing cell_fall 0.590 $load]}]
} -result {falling 1 1 1}

# A load halfway between the second and third index loads is read
# bilinearly: halfway between their figures at every transition
test full-figures-between "a max_capacitance between index points" -body {
    set text [committed $typical]
    set timing [libread::timing [library_of $text] nterf_1 Q PC falling_edge]
    lassign [libread::grid $timing cell_fall] transitions loads values
    set load [format %.6f [expr {([lindex $loads 1] + [lindex $loads 2]) / 2}]]
    regsub {(cell \(nterf_1\).*?pin \(Q\) \{.*?max_capacitance : )[0-9.]+;} $text "\\1$load;" text
    set figures [full::figures [library_of $text] nterf_1]
    set hand [expr {([lindex $values 1 1] + [lindex $values 1 2]) / 2}]
    list [expr {[dict get $figures load Q] == $load}] \
        [expr {abs([dict get $figures [lindex $transitions 1] 0 Q delay] - $hand) < 1e-9}]
} -result {1 1}

foreach {name pattern replacement message} {
    no-max-capacitance  {(cell \(nterf_1\).*?pin \(Q\) \{.*?)max_capacitance : [0-9.]+;}  {\1}
                        {pin (Q) has no max_capacitance}
    garbled-load        {(cell \(nterf_1\).*?pin \(Q\) \{.*?max_capacitance : )[0-9.]+;}  {\1abc;}
                        {nterf_1/Q max_capacitance 'abc' is not a load}
    zero-load           {(cell \(nterf_1\).*?pin \(Q\) \{.*?max_capacitance : )[0-9.]+;}  {\10;}
                        {nterf_1/Q max_capacitance '0' is not a load}
    other-index         {(cell \(nterf_1\).*?pin \(Q\) \{.*?fall_transition \(delay_template\) \{\s*index_1 \(")[^"]+"}  {\10.3, 0.6, 0.9, 1.5, 2.0"}
                        {nterf_1/Q fall_transition has PC transitions *, not *}
    load-past-index     {(cell \(nterf_1\).*?pin \(Q\) \{.*?max_capacitance : )[0-9.]+;}  {\10.090;}
                        {cell_rise index_2 point 0.090 outside 0.00100 to 0.06000}
} {
    test full-figures-$name "a Liberty that the bench refuses: $name" -body {
        set text [committed $typical]
        if {![regsub $pattern $text $replacement text]} {
            error "pattern of $name not found"
        }
        full::figures [library_of $text] nterf_1
    } -returnCodes error -match glob -result $message
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Figures and results at two transitions, with every simulated figure 2%
# above its Liberty figure except Q falling at 0.59 ns, 10% above
proc made_up {} {
    set figures [dict create transitions {0.300 0.590} load {Q 0.010 Q_N 0.010}]
    set results [dict create]
    foreach transition {0.300 0.590} {
        foreach new {1 0} {
            foreach pin {Q Q_N} {
                foreach figure {delay slew} {
                    dict set figures $transition $new $pin $figure 1.0
                    set value 1.02
                    if {$transition == 0.590 && $new == 0 && $pin eq "Q" && $figure eq "delay"} {
                        set value 1.10
                    }
                    dict set results $transition $new $pin $figure $value
                }
            }
            dict set results $transition $new Q next [expr {$new ? 1.2 : 0.0}]
            dict set results $transition $new Q_N next [expr {$new ? 0.0 : 1.2}]
        }
    }
    return [list $figures $results]
}

test full-report-lines "figure lines of two transitions" -body {
    lassign [made_up] figures results
    lassign [full::report $figures $results 1.2] lines
    set lines [split $lines \n]
    list [llength [lsearch -all $lines {delay_share = *}]] [llength [lsearch -all $lines {slew_share = *}]] \
        [llength [lsearch -all $lines {incomplete = 0}]] \
        [lsearch -inline $lines {tq_fall_590_share = *}] [lsearch -inline $lines {tq_rise_590_share = *}]
} -result {8 8 4 {tq_fall_590_share = 2.0000} {tq_rise_590_share = 0.4000}}

test full-report-incomplete "a capture of 0 whose Q_N is short of its rail" -body {
    lassign [made_up] figures results
    dict set results 0.300 0 Q_N next 1.0
    lassign [full::report $figures $results 1.2] lines
    llength [lsearch -all [split $lines \n] {incomplete = 1}]
} -result 1

test full-report-no-590 "an index without the 0.59 ns point" -body {
    lassign [made_up] figures results
    dict set figures transitions {0.300}
    full::report $figures $results 1.2
} -returnCodes error -result {the Liberty's PC index has no point at 0.590 ns}

test full-report-missing-run "a point with no run" -body {
    lassign [made_up] figures results
    dict unset results 0.590
    full::report $figures $results 1.2
} -returnCodes error -match glob -result {key "0.590" not known in dictionary}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc typ_header {} {
    set lines [list "* typ_1p20V_25C" ".lib [file join $::models cornerMOSlv.lib] mos_tt" \
        ".temp 25" ".param vdd=1.2" ".option method=gear reltol=1e-4"]
    return [write_file [file join $::scratch typ_header.spice] [join $lines \n]\n]
}

set settings [dict create SIGNOFF_CORNER $typical SIGNOFF_VDD 1.2 \
    SIGNOFF_HEADER [typ_header] SIGNOFF_NETLIST [file join $repo build extracted nterf_1.spice]]

# 0.59 ns is 0.29517 of a period of 1.99887 ns (500.283 MHz); the capturing
# midpoint lies 2.25 periods in (4.49745 ns), D's change is centred two
# periods in, its 0.25 ns ramp 0.3125 ns from end to end (3.84148 to
# 4.15398 ns), and the next edge starts three periods in (5.99660 ns)
test full-deck-nterf "nterf_1 deck: sine from its peak, D a quarter period early" -body {
    set char::corner $typical
    set char::netlist [dict get $settings SIGNOFF_NETLIST]
    char::cell nterf_1
    lassign [full::deck $settings test 0.590 0 {Q 0.01 Q_N 0.01}] deck middle
    list [regexp -line {^vpc pc 0 sin\(0.6 0.6 500283450 0 0 90\)$} $deck] \
        [regexp -line {^vd d 0 pwl\(0 1.2 3.84148n 1.2 4.15398n 0\)$} $deck] \
        [regexp -line {^\.ic v\(q\)=1.2 v\(q_n\)=0$} $deck] \
        [regexp -line {^cload_q q 0 0.01p$} $deck] [regexp -line {^cload_q_n q_n 0 0.01p$} $deck] \
        [regexp -line {^meas tran t50_q when v\(q\)=0.6 fall=1 from=3.84148n$} $deck] \
        [regexp -line {^meas tran next_q find v\(q\) at=5.9966n$} $deck] \
        [format %.5f $middle]
} -result {1 1 1 1 1 1 1 4.49745}

test full-deck-pterf "pterf_1 deck: sine from its trough" -body {
    set char::netlist [file join $repo build extracted pterf_1.spice]
    char::cell pterf_1
    lassign [full::deck $settings test 0.590 1 {Q 0.01 Q_N 0.01}] deck
    list [regexp -line {^vpc pc 0 sin\(0.6 0.6 500283450 0 0 -90\)$} $deck] \
        [regexp -line {^vd d 0 pwl\(0 0 3.84148n 0 4.15398n 1.2\)$} $deck] \
        [regexp -line {^meas tran t50_q when v\(q\)=0.6 rise=1 from=3.84148n$} $deck]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

# Exit status and separate output and error text of one bench run
proc run_bench {cell args} {
    set folder [file join $::scratch run_$cell]
    file delete -force $folder
    set settings [dict create \
        SIGNOFF_CORNER   $::typical \
        SIGNOFF_PROCESS  tt \
        SIGNOFF_VDD      1.2 \
        SIGNOFF_TEMP     25 \
        SIGNOFF_DIR      $folder \
        SIGNOFF_HEADER   [typ_header] \
        SIGNOFF_NETLIST  [file join $::repo build extracted $cell.spice] \
        FULL_SINE_LIBERTY [file join $::repo lib]]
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
    set errors [file join $::scratch errors.txt]
    if {[catch {exec [info nameofexecutable] $::bench $cell 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    foreach name [dict keys $settings] {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return [list $status $output [chain::read_text $errors]]
}

foreach {name cell settings pattern} {
    nokit-cell      nokit    {}                                  {full_sine: usage: full_sine.tcl CELL, CELL one of *}
    no-header       nterf_1  {SIGNOFF_HEADER ""}                 {full_sine: SIGNOFF_HEADER is not set}
    nokit-corner    nterf_1  {SIGNOFF_CORNER nokit}              {full_sine: unknown corner nokit}
    no-netlist      nterf_1  {SIGNOFF_NETLIST /nonexistent.spice} {full_sine: SIGNOFF_NETLIST names no readable file*}
    no-liberty      nterf_1  {FULL_SINE_LIBERTY /nonexistent}     {full_sine: no Liberty file /nonexistent/vires_typ_1p20V_25C.lib}
} {
    test full-bench-$name "a bench that cannot run: $name" -body {
        lassign [run_bench $cell {*}$settings] status output errors
        list $status [string match $pattern [string trim $errors]] $output
    } -result {1 1 {}}
}

# The Liberty as it stood before characterisation under the running sine:
# Q falls 11% after its cell_fall at 0.59 ns with 30 fF on Q and Q_N
test full-bench-half-sine-liberty "the half-sine Liberty of nterf_1 fails at 0.59 ns" -body {
    lassign [run_bench nterf_1 FULL_SINE_LIBERTY $cases] status output errors
    if {$status != 0 || ![regexp -line {^tq_fall_590_share = (\S+)$} $output -> share]} {
        error "bench failed: $errors"
    }
    regexp -line {^PC 0.590 ns Q +fall 30.0 fF delay +ngspice +(\S+) ns, Liberty +(\S+) ns} $errors -> simulated stated
    puts [format "    Q fall at 0.59 ns, 30 fF: ngspice %.4f ns, half-sine Liberty %.4f ns, share %s" $simulated $stated $share]
    list [expr {$share > 2.0}] [expr {abs($stated - 1.1395) < 1e-4}] \
        [llength [lsearch -all [split $output \n] {delay_share = *}]]
} -result {1 1 20}

file delete -force $scratch
cleanupTests
