#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# energy_sweep.tcl         energy per cycle against PC frequency, typical
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here energy_flop.tcl]

set frequencies {200e6 333.333333e6 500e6}
set corner      typ_1p20V_25C
set output      [lindex $argv 0]
if {$output eq ""} {
    puts stderr "usage: energy_sweep.tcl OUTPUT.svg"
    exit 2
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The bench reads its corner from the environment that signoff would set; the
# sweep sets the same names for the typical corner.
proc sweep {frequencies corner} {
    set folder [file normalize [file join build energy_sweep]]
    file delete -force $folder
    file mkdir $folder
    bench::outside_signoff $corner [file normalize build/extracted/pterf_1.spice] $folder
    set char::rundir $folder
    set char::workers [bench::workers]

    set cases {
        idle_0   pterf_1         0      sine
        idle_1   pterf_1         1      sine
        active   pterf_1         toggle sine
        ref_0    sg13g2_dfrbp_1  0      square
        ref_1    sg13g2_dfrbp_1  1      square
        ref_act  sg13g2_dfrbp_1  toggle square
    }
    # the decks are written as each task starts, so every task sets the
    # bench's frequency for its own deck
    set tasks {}
    foreach frequency $frequencies {
        foreach {name cell pattern source} $cases {
            set tag [format "%s_%.0fMHz" $name [expr {$frequency / 1e6}]]
            lappend tasks [list apply {{frequency tag cell pattern source} {
                set bench::frequency $frequency
                dict set ::folders $tag [bench::simulate $tag $cell $pattern $source]
            }} $frequency $tag $cell $pattern $source]
        }
    }
    char::run_all $tasks

    set rows {}
    foreach frequency $frequencies {
        set bench::frequency $frequency
        set figures {}
        foreach {name cell pattern source} $cases {
            set tag [format "%s_%.0fMHz" $name [expr {$frequency / 1e6}]]
            set wave [energy::read_wave [file join $folder [dict get $::folders $tag] wave.txt]]
            dict set figures $name [expr {[lindex [bench::supply_account $wave] 0] * 1e15}]
        }
        lappend rows [list [expr {$frequency / 1e6}] \
            [lindex [bench::quoted_idle [dict get $figures idle_0] [dict get $figures idle_1]] 0] \
            [dict get $figures active] \
            [energy::larger [dict get $figures ref_0] [dict get $figures ref_1]] \
            [dict get $figures ref_act]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

# Energy per cycle on a logarithmic axis against frequency, as SVG.
proc plot {rows path} {
    set width 640
    set height 420
    set left 80
    set right 170
    set top 30
    set bottom 60
    set low 0.01
    set high 1000.0
    set series {
        1 "pterf_1 idle"         #1f77b4
        2 "pterf_1 active"       #ff7f0e
        3 "sg13g2_dfrbp_1 idle"  #2ca02c
        4 "sg13g2_dfrbp_1 active" #d62728
    }
    set x [list apply {{frequency left width right} {
        expr {$left + ($frequency - 150.0) / 400.0 * ($width - $left - $right)}
    }} ]
    set y [list apply {{energy top height bottom low high} {
        expr {$top + (log10($high) - log10($energy)) / (log10($high) - log10($low)) * ($height - $top - $bottom)}
    }}]

    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>\n"
    set plot_right [expr {$width - $right}]
    set plot_bottom [expr {$height - $bottom}]
    append svg "<rect x=\"$left\" y=\"$top\" width=\"[expr {$plot_right - $left}]\" height=\"[expr {$plot_bottom - $top}]\" fill=\"none\" stroke=\"black\"/>\n"

    # axes
    foreach decade {0.01 0.1 1 10 100 1000} {
        set position [{*}$y $decade $top $height $bottom $low $high]
        append svg "<line x1=\"$left\" y1=\"$position\" x2=\"$plot_right\" y2=\"$position\" stroke=\"#dddddd\"/>\n"
        append svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$position + 4}]\" text-anchor=\"end\">$decade</text>\n"
    }
    foreach row $rows {
        set frequency [lindex $row 0]
        set position [{*}$x $frequency $left $width $right]
        append svg "<text x=\"$position\" y=\"[expr {$plot_bottom + 18}]\" text-anchor=\"middle\">[format %.0f $frequency]</text>\n"
    }
    append svg "<text x=\"[expr {($left + $plot_right) / 2}]\" y=\"[expr {$height - 15}]\" text-anchor=\"middle\">PC frequency (MHz)</text>\n"
    append svg "<text x=\"20\" y=\"[expr {($top + $plot_bottom) / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 20 [expr {($top + $plot_bottom) / 2}])\">energy per cycle (fJ)</text>\n"

    # series
    set legend $top
    foreach {index label colour} $series {
        set points {}
        foreach row $rows {
            set energy [lindex $row $index]
            if {$energy <= 0} {
                return -code error "$label has a figure of $energy fJ, which a logarithmic axis cannot show"
            }
            lappend points "[format %.1f [{*}$x [lindex $row 0] $left $width $right]],[format %.1f [{*}$y $energy $top $height $bottom $low $high]]"
        }
        append svg "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"2\"/>\n"
        foreach point $points {
            lassign [split $point ,] px py
            append svg "<circle cx=\"$px\" cy=\"$py\" r=\"3\" fill=\"$colour\"/>\n"
        }
        append svg "<line x1=\"[expr {$plot_right + 10}]\" y1=\"[expr {$legend + 10}]\" x2=\"[expr {$plot_right + 30}]\" y2=\"[expr {$legend + 10}]\" stroke=\"$colour\" stroke-width=\"2\"/>\n"
        append svg "<text x=\"[expr {$plot_right + 35}]\" y=\"[expr {$legend + 14}]\">$label</text>\n"
        incr legend 20
    }
    append svg "</svg>\n"

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $svg
    close $channel
}

if {[catch {
    set rows [sweep $frequencies $corner]
    set table [file rootname $output].csv
    file mkdir [file dirname $table]
    set channel [open $table w]
    puts $channel "frequency_mhz,pterf_1_idle_fj,pterf_1_active_fj,dfrbp_1_idle_fj,dfrbp_1_active_fj"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.5g $value}] ,]
    }
    close $channel
    plot $rows $output
    puts "energy_sweep: wrote $output and $table"
} message]} {
    puts stderr "energy_sweep: $message"
    exit 1
}
