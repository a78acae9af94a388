#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# datasheet.tcl            writes doc/datasheet.rst from the Liberty files
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. char libread.tcl]
source [file join [file dirname [file normalize [info script]]] .. bench energy_slice.tcl]

set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
set cells   {pterf_1 nterf_1 pterf_2}

# slices of the chain benches
set slices  {pterf_1 "pterf_1 + nterf_1" nterf_1 "nterf_1 + pterf_1"}
set pc_transition 0.886
set data_slew     0.2
set load          0.005

proc figure {library cell pin type table first second} {
    set timing [libread::timing $library $cell $pin PC $type]
    return [libread::lookup $timing $table $first $second]
}

proc energy_larger {first second} {
    expr {$first >= $second ? $first : $second}
}

proc kit_figure {library pin related type table first second} {
    set timing [libread::timing $library sg13g2_dfrbp_1 $pin $related $type]
    return [libread::lookup $timing $table $first $second]
}

proc ps {ns} {
    return [format %.0f [expr {$ns * 1000.0}]]
}

# Figures a bench printed in signoff's last run, as "name = value" lines
proc bench_figures {bench corner} {
    set path [file join build signoff vires spec $bench $corner command.log]
    if {![file readable $path]} {
        return -code error "no output of bench $bench at $corner in $path (run make check first)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# Area of a cell from the SIZE of its committed LEF, um2
proc lef_area {cell} {
    set path [file join lef $cell.lef]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
        return -code error "$path has no SIZE"
    }
    return [format %.3f [expr {$width * $height}]]
}

proc bench_figure {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "the bench printed no $name"
    }
    return [dict get $figures $name]
}

# ------------------------------------------------------------------------------
# Timing rows
# ------------------------------------------------------------------------------

# Timing of a cell at the datasheet's point, from the arcs of its own edge:
# Tq rise and fall, Ts rise and fall, Th rise and fall, in ps
proc cell_timing {library cell} {
    global pc_transition data_slew load
    set edge [libread::capture_edge $library $cell]
    set values {}
    foreach table {cell_rise cell_fall} {
        lappend values [ps [figure $library $cell Q ${edge}_edge $table $pc_transition $load]]
    }
    foreach mode {setup hold} {
        foreach table {rise_constraint fall_constraint} {
            lappend values [ps [figure $library $cell D ${mode}_$edge $table $data_slew $pc_transition]]
        }
    }
    return $values
}

set rows {}
set areas [dict create]
foreach cell $cells {
    foreach corner $corners {
        set library [libread::read_file [file join lib vires_$corner.lib]]
        set group [libread::one $library cell $cell]
        dict set areas $cell [libread::attribute $group area]
        lappend rows [list $cell $corner {*}[cell_timing $library $cell] \
            [format %.0f [expr {[libread::attribute [libread::one $group pin Q] max_capacitance] * 1000}]]]
    }
}

proc table_lines {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach value $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $value])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [join [lmap column $header width $widths {format %-*s $width $column}] "  "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [join [lmap value $row width $widths {format %-*s $width $value}] "  "]
    }
    lappend lines $rule
    return [join [lmap line $lines {string trimright $line}] \n]
}

set timing [table_lines {Cell Corner "Tq rise (ps)" "Tq fall (ps)" "Ts rise (ps)" "Ts fall (ps)" \
                         "Th rise (ps)" "Th fall (ps)" "Max load (fF)"} $rows]

# ------------------------------------------------------------------------------
# Sizing rows
# ------------------------------------------------------------------------------

# A failing verdict as the kinds of failure and the process corners that
# show them, such as "late change at tt, ff"
proc short_verdict {verdict} {
    if {![string match "fails: *" $verdict]} {
        return $verdict
    }
    set found [dict create]
    foreach reason [split [string range $verdict 7 end] ,] {
        if {[regexp {^\s*[0-9]+ (wrong captures) in the scan at (typ|slow|fast)_} $reason -> kind corner]} {
        } elseif {![regexp {^\s*(\D+?) [-0-9.]+ \S+ at (typ|slow|fast)_} $reason -> kind corner]} {
            return -code error "unreadable sizing verdict '$reason'"
        }
        dict lappend found $kind [dict get {typ tt slow ss fast ff} $corner]
    }
    set parts {}
    dict for {kind corners} $found {
        set sorted [lmap name {tt ss ff} {expr {$name in $corners ? $name : [continue]}}]
        lappend parts "$kind at [join $sorted {, }]"
    }
    return "fails: [join $parts {; }]"
}

# Rows of a committed sweep report and the run it names
proc sizing_table {path} {
    if {![file readable $path]} {
        return -code error "no sizing report $path (run make sizing)"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {\(run of ([^,]+), ([^)]+)\)} [lindex $lines 0] -> run folder]} {
        return -code error "$path does not name its run"
    }
    set rows {}
    set chosen ""
    foreach line [lrange $lines 1 end] {
        if {[string match "#*" $line] || [string match "pair *" $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.+)$} $line -> pair sense idle late held setup scan verdict]} {
            return -code error "$path: unreadable line '$line'"
        }
        foreach value [list $pair $sense $idle $late $held $setup $scan] {
            if {![libread::number $value]} {
                return -code error "$path: '$value' is not a number"
            }
        }
        if {$verdict eq "chosen"} {
            set chosen [list $pair $sense $idle]
        }
        lappend rows [list $pair $sense $idle $late $held [format %.0f $setup] $scan [short_verdict $verdict]]
    }
    if {$chosen eq "" || [llength $rows] < 2} {
        return -code error "$path holds no choice among its sizes"
    }
    return [list $rows $chosen $run $folder]
}

set sizing [dict create]
foreach {cell pair_name sense_name} {pterf_1 "PMOS (um)" "Pull-down (um)" nterf_1 "NMOS (um)" "Pull-up (um)"} {
    lassign [sizing_table [file join doc sizing $cell.txt]] sizing_rows chosen sizing_run sizing_folder
    dict set sizing $cell table [table_lines [list $pair_name $sense_name "Idle at tt (fJ)" "Late change (fJ)" \
                                     "Held node (V)" "Setup (ps)" "Wrong captures" Verdict] $sizing_rows]
    dict set sizing $cell run $sizing_run
    dict set sizing $cell folder $sizing_folder
    lassign $chosen pair sense
    dict set sizing $cell pair $pair
    dict set sizing $cell sense $sense
}

# ------------------------------------------------------------------------------
# Energy rows
# ------------------------------------------------------------------------------

# The kit cell's timing is read from the kit's Liberty at its own index
# points nearest to the bench: CLK 96.6 ps, D 18.6 ps, 1 fF.
set energy_rows {}
set clock_rows {}
set ratio_rows {}
set chain_rows {}
foreach corner $corners {
    set library [libread::read_file [file join lib vires_$corner.lib]]
    set kit [libread::read_file [slice::kit_liberty $corner]]
    set kit_cell [libread::one $kit cell sg13g2_dfrbp_1]

    foreach cell $cells {
        set figures [bench_figures energy_$cell $corner]
        lassign [cell_timing $library $cell] tq_rise tq_fall ts_rise ts_fall th_rise th_fall
        lappend energy_rows [list $cell $corner [bench_figure $figures idle_fj] [bench_figure $figures active_fj] \
            [bench_figure $figures active_late_fj] [bench_figure $figures d_pin_active_fj] [bench_figure $figures recovery] \
            [energy_larger $tq_rise $tq_fall] [energy_larger $ts_rise $ts_fall] [energy_larger $th_rise $th_fall] \
            [dict get $areas $cell]]
        lappend ratio_rows [list $cell $corner [bench_figure $figures idle_ratio] [bench_figure $figures active_ratio] \
            [bench_figure $figures active_late_ratio] [bench_figure $figures tq_ps] [bench_figure $figures agreement_pct] \
            [bench_figure $figures active_agreement_pct] [bench_figure $figures active_late_agreement_pct]]
    }
    dict for {cell slice} $slices {
        set chain [bench_figures chain_$cell $corner]
        lappend chain_rows [list $slice $corner \
            [bench_figure $chain shift_errors] [bench_figure $chain shift_errors_300mhz] [bench_figure $chain hold_margin_ps]]
    }

    # the kit cell runs in both energy benches with the same decks; the
    # table gives the run of the pterf_1 bench
    set figures [bench_figures energy_pterf_1 $corner]
    set kit_tq [ps [energy_larger [kit_figure $kit Q CLK rising_edge cell_rise 0.0966 0.001] \
                                  [kit_figure $kit Q CLK rising_edge cell_fall 0.0966 0.001]]]
    set kit_ts [ps [energy_larger [kit_figure $kit D CLK setup_rising rise_constraint 0.0186 0.0186] \
                                  [kit_figure $kit D CLK setup_rising fall_constraint 0.0186 0.0186]]]
    set kit_th [ps [energy_larger [kit_figure $kit D CLK hold_rising rise_constraint 0.0186 0.0186] \
                                  [kit_figure $kit D CLK hold_rising fall_constraint 0.0186 0.0186]]]
    lappend energy_rows [list sg13g2_dfrbp_1 $corner [bench_figure $figures dfrbp_idle_fj] \
        [bench_figure $figures dfrbp_active_fj] - [bench_figure $figures dfrbp_d_pin_active_fj] - \
        $kit_tq $kit_ts $kit_th [libread::attribute $kit_cell area]]

    # square clock on the kit cell's CLK pin
    if {[libread::attribute $kit capacitive_load_unit] ne {1 pf}} {
        return -code error "the kit's Liberty at $corner does not count capacitance in pF"
    }
    set clock_pin [libread::attribute [libread::one $kit_cell pin CLK] capacitance]
    set kit_vdd [libread::attribute $kit nom_voltage]
    lappend clock_rows [list $corner [format %.3f [expr {$clock_pin * 1000}]] [format %.2f $kit_vdd] \
        [format %.2f [expr {$clock_pin * 1000 * $kit_vdd * $kit_vdd}]]]
}
# reset bench of pterfr_1
set reset_rows {}
foreach corner $corners {
    set figures [bench_figures reset_pterfr_1 $corner]
    lappend reset_rows [list $corner [bench_figure $figures reset_errors] [bench_figure $figures held_peak_v] \
        [bench_figure $figures db_level_v] [bench_figure $figures db_level_pct] [bench_figure $figures fight_ua] \
        [bench_figure $figures fight_agreement_pct]]
}
set reset [table_lines {Corner "Wrong edges" "Held node peak (V)" "D_b (V)" "D_b (% VDD)" "Fight current (uA)" \
                        "Against NMOS alone (%)"} $reset_rows]

# DC benches of the PC clamp and pad; the leakage energy bounds the PC
# node's loss by VDD times the larger leakage over a 333 MHz cycle
set dc_rows {}
foreach cell {pc_clamp pc_pad} {
    foreach corner $corners {
        set figures [bench_figures dc_$cell $corner]
        set leakage [bench_figure $figures leakage_na]
        set vdd [dict get $char::corners $corner vdd]
        lappend dc_rows [list $cell $corner [bench_figure $figures leakage_0_na] [bench_figure $figures leakage_vdd_na] \
            [bench_figure $figures positive_v] [bench_figure $figures negative_v] \
            [format %.4f [expr {$vdd * $leakage * 1e-9 * 3.0e-9 * 1e15}]]]
    }
}
set dc [table_lines {Cell Corner "Leakage at 0 V (nA)" "Leakage at VDD (nA)" "Above VDD at 10 mA (V)" \
                     "Below VSS at 10 mA (V)" "Leakage energy, 333 MHz (fJ)"} $dc_rows]

set report [file join build signoff vires report.json]
if {![file readable $report]} {
    return -code error "no signoff report $report (run make check first)"
}
set run_time [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set energy [table_lines {Cell Corner "Idle (fJ)" "Active (fJ)" "Late active (fJ)" "D pin (fJ)" Recovery "Tq (ps)" \
                         "Ts (ps)" "Th (ps)" "Area (um2)"} $energy_rows]
set clock [table_lines {Corner "CLK capacitance (fF)" "VDD (V)" "CV^2 (fJ)"} $clock_rows]
set ratios [table_lines {Cell Corner "Idle ratio" "Active ratio" "Late ratio" "Late D delay (ps)" "Idle differ (%)" \
                         "Active differ (%)" "Late differ (%)"} $ratio_rows]
set chains [table_lines {Slice Corner "Shift errors, 333 MHz" "Shift errors, 300 MHz" "Hold margin (ps)"} $chain_rows]

# ------------------------------------------------------------------------------
# Cost per stored bit
# ------------------------------------------------------------------------------

set study [slice::read_report [file join doc study hold_remedies.txt]]
set study_rows {}
foreach corner $corners {
    foreach {name label} {two_phase two-phase delay_cell delay-cell sg13g2_dfrbp_1 sg13g2_dfrbp_1} {
        set row [dict get $study rows $corner $name]
        lappend study_rows [list $label $corner [format %.3f [dict get $row idle]] [format %.3f [dict get $row active]] \
            [format %.2f [dict get $row area]] [format %.4f [dict get $row idle_ratio]] \
            [format %.3f [dict get $row active_ratio]] [format %.3f [dict get $row area_ratio]]]
    }
}
set per_bit [table_lines {Slice Corner "Idle (fJ)" "Active (fJ)" "Area (um2)" "Idle ratio" "Active ratio" "Area ratio"} $study_rows]
set study_differ [dict create]
dict for {name check} [dict get $study checks] {
    regexp {_([a-z]+)$} $name -> kind
    dict set study_differ $kind [expr {[dict exists $study_differ $kind]
        ? max([dict get $study_differ $kind], [dict get $check differ]) : [dict get $check differ]}]
}
set study_run "[dict get $study run], commit [dict get $study commit]"
if {[dict get $study changes] ne ""} {
    append study_run " [dict get $study changes]"
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

set text [string map [list @TIMING@ $timing @AREA@ [dict get $areas pterf_1] @NAREA@ [dict get $areas nterf_1] \
                          @P2AREA@ [dict get $areas pterf_2] \
                          @A2AREA@ [lef_area pterf_and2_1] \
                          @P2SITES@ [format %.0f [expr {[dict get $areas pterf_2] / 3.78 / 0.48}]] \
                          @ENERGY@ $energy @RESET@ $reset @DC@ $dc @CLOCK@ $clock @RATIOS@ $ratios @CHAINS@ $chains @RUN@ $run_time \
                          @SIZING@ [dict get $sizing pterf_1 table] @SIZING_RUN@ [dict get $sizing pterf_1 run] \
                          @SIZING_FOLDER@ [dict get $sizing pterf_1 folder] @PAIR@ [dict get $sizing pterf_1 pair] \
                          @PULLDOWN@ [dict get $sizing pterf_1 sense] \
                          @NSIZING@ [dict get $sizing nterf_1 table] @NSIZING_RUN@ [dict get $sizing nterf_1 run] \
                          @NSIZING_FOLDER@ [dict get $sizing nterf_1 folder] @NPAIR@ [dict get $sizing nterf_1 pair] \
                          @PULLUP@ [dict get $sizing nterf_1 sense] \
                          @PER_BIT@ $per_bit @STUDY_RUN@ $study_run \
                          @STUDY_FOLDER@ [dict get $study folder] \
                          @TANK_DIFFER@ [format %.1f [dict get $study_differ tank]] \
                          @BENCH_DIFFER@ [format %.2f [dict get $study_differ bench]] \
                          @AREA_DIFFER@ [format %.2f [dict get $study_differ liberty]]] {.. datasheet.rst: generated by doc/datasheet.tcl from lib/*.lib and the last signoff run; do not edit.

==================
VIRES Cell Library
==================

1. pterf_1
==========

pterf_1 is a D flip-flop that captures D on the rising edge of the
sinusoidal power-clock PC and drives Q and Q_N straight from its NOR latch.
Two input inverters make D_b and D_p, which gate the NMOS pull-downs of the
sense nodes X and Y. Two cross-coupled PMOS with their sources on PC lift the
sense node whose pull-down is off as PC rises, and the other node stays low.
The sense node that swings returns most of its charge to PC as PC falls.
The pull-downs (@PULLDOWN@ um) are stronger than the cross-coupled PMOS
(@PAIR@ um) at every corner, so a pull-down that turns on while PC is high
flips the pair without a standing current.

The cell is 13 sites wide (@AREA@ um2) on the 3.78 um row and abuts
sg13g2_stdcell cells in every flip. PC runs on its own Metal2 track at
y = 1.89 um across the full width.

The pins are listed below.

===  =========  ==========================================================
Pin  Direction  Function
===  =========  ==========================================================
D    input      data, may change only while PC is low
PC   input      power-clock, a sine from 0 V to VDD
Q    output     stored value
Q_N  output     inverse of the stored value
===  =========  ==========================================================

2. nterf_1
==========

nterf_1 is the complement of pterf_1. It captures D on the falling edge of
PC and drives Q and Q_N straight from a NAND latch. D_b and D_p gate PMOS
pull-ups on VDD, and two cross-coupled NMOS with their sources on PC pull
down the sense node whose pull-up is off as PC falls, while the other node
stays at VDD. The NMOS sit on the substrate, which is allowed because PC
never goes below 0 V. The pull-ups (@PULLUP@ um) are stronger than the
cross-coupled NMOS (@NPAIR@ um) at every corner, so a pull-up that turns on
while PC is low flips the pair without a standing current.

The cell is 14 sites wide (@NAREA@ um2), with the same row, rails, PC track
and pins as pterf_1. D may change only while PC is high. A pterf_1 stage
feeding nterf_1, or the reverse, therefore changes its output in the half
of PC in which the next stage may see new data.

3. pterfr_1
===========

pterfr_1 is pterf_1 with a synchronous reset. One PMOS (0.80 um) from VDD to
D_b, gated by RESET_B, holds D_b high and D_p low while RESET_B is low, so
the next rising PC edge stores 0 whatever D is (next state D & RESET_B). Q
and Q_N therefore always agree, and the cell has no recovery or removal arc.
The first inverter's NMOS is 0.15 um wide, so that the reset PMOS lifts D_b
against it while D is high. RESET_B, like D, may change only while PC is
low. The cell is 14 sites wide with the row, rails and PC track of pterf_1,
and RESET_B is a Metal1 pin with a Via1 place below the PC strap band.

pterfr_1 is drawn and passes signoff's drawn checks and its logic, which runs
the cell's own vectors against its Verilog model at three corners. It is not
characterised yet, so it has no Liberty and its model no delays. With
eight setup and hold tables, its first characterisation takes 574 to 714
ngspice runs against the bound of 500 a flip-flop and corner, although a run
seeded from committed tables takes 385 to 388 (case C1 of the design review
record). A review of the built reset found that RESET_B falling late in the
low half on a slow ramp resets one edge late at ss and 500 MHz, where D on
the same ramp stores on time (case E1). RESET_B therefore needs a longer
setup than D, which its Liberty will state.

The reset bench (bench/reset_flop.tcl) runs on the extracted netlist at 333
and 500 MHz with D held at 1. RESET_B is asserted while PC is low for two
edges and then released. Each edge must store the expected bit, the held
sense node X must stay below 0.25 V while the reset edge captures, and the
fight current from VDD while the reset is held is checked against the first
inverter's NMOS simulated alone at the measured D_b level (within 2%). The
table below gives the figures of the signoff run of @RUN@.

@RESET@

4. pterf_2
==========

pterf_2 is the pterf_1 core with one inverter on each latch node, so that
the load on Q and Q_N never reaches the latch. Its NMOS is 0.60 um and its
PMOS 0.80 um, against the NOR latch's 0.30 um devices that drive pterf_1's
outputs, and its largest load exceeds pterf_1's at every corner (table in
section 6). The inverters add their own delay to Tq, which
lengthens the path into the next stage, while setup and hold are those of
the core. The cell is @P2SITES@ sites wide (@P2AREA@ um2) with the row, rails
and PC track of pterf_1.

5. pterf_and2_1
===============

pterf_and2_1 stores the AND of two dual-rail inputs, (at, af) and (bt, bf),
on the rising PC edge. Its dual-rail tree takes the place of pterf_1's input
inverters and sense pull-downs: Y is pulled down through at and bt in series
(0.30 um each) and X through af and bf in parallel (0.15 um each), so that
the true side of the AND pulls Y and the false side pulls X, with the
cross-coupled pair and the NOR latch of pterf_1. Each pair must be
complementary and, as D of pterf_1, may change only while PC is low. The
cell is 13 sites wide (@A2AREA@ um2). signoff runs its own vectors, which
keep every pair complementary, against its Verilog model at three corners.
It is not characterised: its sixteen setup and hold tables need more runs
than the bound of 500 a flip-flop and corner allows (case C1 of the design
review record), so it has no Liberty yet and its model no delays.

6. Timing
=========

Both cells are transparent in the half of PC that follows their edge, so
their hold times are long and their setup times lie within a few tens of ps
of the edge. pterf_1's D must change only while PC is low and nterf_1's only
while PC is high. A design meets that by alternating the two cells. A cell
fed from a cell of its own kind needs Tq plus the path delay above Th at
every corner, which delay cells cannot give at ff and ss together.

The figures below are read from the committed Liberty files at 333 MHz (PC
transition 886 ps) and a data ramp of 200 ps. Tq is read at a load of 5 fF
on both outputs. The delay tables of pterf_1 and nterf_1 assume the same
load on Q and Q_N, as the characteriser loads them, because each drives its
outputs straight from its latch: pterf_1's outputs rise only after the other
has fallen, and nterf_1's fall only after the other has risen. An output
whose partner carries less load therefore changes earlier than its table on
that edge, rising for pterf_1 and falling for nterf_1, and a hold check of a
path from it must allow for that, unless both outputs are loaded alike.
pterf_2's buffered outputs do not depend on each other's load. The setup and hold tables have no load index, and the
characteriser found Ts and Th with 1 fF on Q and on Q_N. Ts, Th and Tq
count from the midpoint of the capturing PC edge, rising for pterf_1 and
falling for nterf_1, and rise and fall name the edge of D (of Q for Tq).
Max load is the Liberty's max_capacitance of Q and Q_N: the largest load, to
1 fF, at which a capture of 1 and then of 0, after a cycle that holds 0,
leaves both outputs within 10% of their rails when the next capturing edge
starts, under the full sine of every PC transition of the index (0.30 to
2.0 ns, 984 to 147 MHz). The 0.30 ns transition sets it wherever it is below
the index's largest load of 60 fF. At the slow corner it is 2 to 4 fF, below
the 5 fF of the Tq column; at 333 MHz the same cells complete a capture with
15 fF (pterf_1, nterf_1) and 60 fF (pterf_2) in the characterisation runs of
2026-12-22.

@TIMING@

The Liberty files were written by char/char.tcl on the netlists that
``signoff extract`` writes. Every ngspice run uses one thread. Delay and slew
are measured under a running sine from ngspice's sine source, as the cells
run: one cycle holds the old value, D changes on a 0.25 ns ramp a quarter
period before the capturing midpoint, and PC runs on until both outputs have
passed 90% of their swing, over as many cycles as that takes. Past
max_capacitance at the shorter transitions that is more than a period, and
the tables hold it as measured. Each delay and slew table holds
max_capacitance as a load of its own, so that OpenSTA reads the figures
there from runs rather than from a line to the next index load. The energy
of the event in the internal power tables is measured on a half-sine edge
after which PC stays at its new level, so that no later cycle of PC is
booked to it.
Setup and hold come from runs with a full sine, searched to 2 ps, and each is
the worse of two histories: D constant in the cycle before, and D changed in
the cycle before. The sense node that swung last rests near the threshold of
its cross-coupled device between edges, so the two start the edge from
different levels. The first history is searched at every point, and the
second is tried at its result and searched onwards where it fails there.
Setup counts Tq against the settled Tq of a change a quarter period before
the edge on the fastest data ramp. Each search starts from the committed
figure of its point, moved as far as the table's first point moved, and
widens in doubling steps until the outcome changes, so an unchanged cell
costs two runs of the first history a point. A table with no committed
figures is searched in waves, each inner point from the sum of its row and
column terms. Every constraint is written rounded up to 0.01 ps,
so that rounding never moves a figure past the search's passing bound.
nterf_1 is characterised with the mirror image of each PC
waveform, so that its falling edge is the falling half of the same sine, and
its Liberty states its arcs as falling_edge, setup_falling and hold_falling.

7. Sign-off coverage
====================

signoff re-simulates the delay and slew tables at one grid point and at sharp
bends, the pin capacitances, the leakage states and the pin energies of the
Liberty, and it runs each cell's logic through its own vectors. D moves in
those vectors only while PC is low for pterf_1 and only while PC is high for
nterf_1, because each cell follows D in the other half. With its own vectors,
signoff does not simulate setup or hold.

signoff's arcs check drives PC with the Liberty's driver waveform pc_sine, a
half sine after which PC stays put, while the tables hold the running sine.
Where an output completes only after PC turns round, at the 0.30 ns
transition near and past max_capacitance, the two differ, by up to 169% in
the signoff run of @RUN@, and signoff/pending lists each such item with the
figures it saw. The project's
own bench (bench/full_sine.tcl), which signoff runs for each flip-flop at
every corner, re-simulates the delay and slew of Q and Q_N at
max_capacitance at every PC transition of the index under ngspice's sine
source, with D on its own 0.25 ns ramp after two cycles of the old value,
and checks that the capture completes before the next edge starts. signoff
judges its figures as the rows CELL_full_sine_delays, CELL_full_sine_slews
and CELL_full_sine_incomplete, and nterf_1_tq_fall_full_sine for Q falling
at 0.59 ns, each delay and slew within 5% or 2 ps of the Liberty.

The project's own constraint test (checks/constraint_test.tcl) stands in for
that. At a data ramp of 200 ps it re-simulates each setup and hold table of
both cells in the three Liberty files on the extracted netlists, at the grid
points of 333 MHz (PC transition 886 ps) and 300 MHz (984 ps, read as
OpenSTA reads it). The cell must store the right value at
the stated time from both histories, and must be disturbed 30% short of it in
at least one. No other point of the setup and hold tables is re-simulated.

Energy drawn from PC is not part of the Liberty files. The energy bench
reports it, and signoff judges its figures against the specification's rows.

8. Energy
=========

Energy per cycle is measured at 333 MHz on the extracted netlists, over 16
cycles after 4 settling cycles, by one bench (bench/energy_flop.tcl) that
signoff runs once for each cell. The cell sits on its own VDD source, D is
driven through one sg13g2_inv_1, and each output drives one sg13g2_inv_1.
The energy of a cell is the energy that enters it through its own VDD
source and through PC. The D driver runs from a supply of its own, which is
not counted, and nothing is subtracted for the D pin. The supply integral
drives PC from an ideal sine and integrates the cell's VDD source and the
power into the PC pin. Idle is the larger of D held at 0 and at 1. Active
toggles D every cycle in the cell's legal half of PC, the input of the D
driver changing a quarter period before each capturing midpoint (at the PC
troughs for pterf_1, at the peaks for nterf_1). Late active toggles D
every cycle in the other half, as in a chain of bare cells: the input of the
D driver changes a Tq after each capturing midpoint. That Tq is measured in
the active run, as the mean time from the capturing midpoint to the 50%
crossing of Q over both edges of Q.

sg13g2_dfrbp_1 runs in the same bench with a square CLK of 100 ps
transition, driven through 1 ohm. Its clock power is integrated at the CLK
pin behind that resistor, as PC's is at the PC pin. The charge of the pin
capacitance therefore nets to zero over a cycle, and the kit cell's figures
hold only what the cell itself takes from its clock and its VDD. A square
driver also spends CV^2 on the CLK pin every cycle, which these figures
leave out.

The table below gives the figures of benches energy_pterf_1 and
energy_nterf_1 as printed in the spec check of ``signoff run
signoff/vires.toml`` in its run of @RUN@ (build/signoff/vires). The kit cell runs in both with the same decks,
and its rows are those of energy_pterf_1. Tq, Ts and Th are the larger of
rise and fall, read from the VIRES Liberty (PC transition 886 ps, data ramp
200 ps, Tq at 5 fF, Ts and Th found with 1 fF) and, for the kit cell, from
the kit's Liberty at its own index points nearest to the bench (CLK 96.6 ps,
D 18.6 ps, 1 fF). D pin is the net energy per cycle that the D driver
delivers into the D pin in the active run, part of which the cell
dissipates. It is printed by the bench as a figure of its own and is not
part of the cell's energy. Recovery is the PC energy returned on falling
halves over that delivered on rising halves, idle.

@ENERGY@

The CV^2 that a square driver spends on the CLK pin of sg13g2_dfrbp_1 each
cycle is listed below, from the CLK pin capacitance and the nominal voltage
of the kit's Liberty at each corner.

@CLOCK@

A second account drives PC from an ideal inductor and a tank capacitor of
10 pF fed from VDD/2 and counts the energy between two PC peaks. The coil
is sized so that the tank, loaded by the PC pin capacitance of the VIRES
Liberty, rings at 333 MHz, and each D pattern is placed on the tank's own
cycles. The bench stops if a tank peak moves more than 2% of a period from
that pattern. The table below lists the ratios to sg13g2_dfrbp_1 of the
same run, the time after the capturing PC midpoint at which the late D
changes, and the difference of the two accounts for idle, active and late
active. The idle ratio is taken over the kit cell's idle figure and both
active ratios over its active figure.

@RATIOS@

The chain bench (bench/chain_flop.tcl) shifts a pattern that holds every
transition through chains of 2 and 8 slices, at 333 and 300 MHz. A slice of
chain_pterf_1 is one pterf_1 followed by one nterf_1 whose D is pterf_1's Q,
and chain_nterf_1 takes the two cells in the other order, so that each stage
sees its D change in the half of PC in which it may. The chain's D moves a
quarter period before each capturing midpoint of the first stage, every
latch starts at 0, and each Q is judged three quarters of a period after
each of its stage's capturing midpoints. The hold margin of a stage is the
time from its last capturing midpoint to a change of its D, less the larger
of the Liberty's rise and fall hold at the nearest index slew. The least
margin of any stage and the bits not shifted in their own cycle are listed
below.

@CHAINS@

8.1 Cost per stored bit
-----------------------

Each slice of a pterf_1 chain needs a hold element, because pterf_1's D may
change only while PC is low. Two remedies are compared here with one
sg13g2_dfrbp_1, which needs none. The two-phase slice is one pterf_1
followed by one nterf_1 whose D is pterf_1's Q, so that the hold element is
timed by PC itself. The delay-cell slice is one pterf_1 followed by two
sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd1_1. Each slice stores one
bit.

The slices are measured by bench/energy_slice.tcl (``make study``) with the
decks and the supply integral of the energy bench at 333 MHz on the
extracted netlists. All cells of a slice share one VDD source, which is
counted with PC. D is driven through one sg13g2_inv_1 into pterf_1 from a
supply that is not counted. Active D changes a quarter period before each
rising PC midpoint. Each output of the slice's last cell drives one
sg13g2_inv_1 on an uncounted supply, and pterf_1's Q_N is left open as in a
chain. Idle is the larger of D held at 0 and at 1. The bench
stops unless the output of each active slice changes after every capture
edge of its last flip-flop. sg13g2_dfrbp_1 runs in the energy bench's own
decks with the square CLK, whose CV^2 is again left out. Area is the sum of
the cells' LEF sizes.

The table below gives the figures of the study's run of
@STUDY_RUN@ (@STUDY_FOLDER@), as committed in
doc/study/hold_remedies.txt. Each ratio is taken over sg13g2_dfrbp_1 at the
same corner.

@PER_BIT@

With D constant the delay cells draw only leakage, while nterf_1 swings one
sense node with PC every cycle as pterf_1 does. The two-phase slice
therefore idles above the delay-cell slice, at about the sum of the idle
figures of pterf_1 and nterf_1 in the energy table above.

Each kind of figure was compared with a second count in the same run, at the
typical corner. The resonant account of the two-phase slice, with its coil
sized for the PC pin capacitance of both cells, differed from the supply
integral by at most @TANK_DIFFER@% for either idle D and for active D (limit
10%). Run through the study's slice path as a slice of one, pterf_1
matched the energy bench's own deck within @BENCH_DIFFER@% idle and active
(limit 1%). The LEF area of each slice matched the sum of its cells'
Liberty areas within @AREA_DIFFER@% (limit 1%).

9. Sizing
=========

The cross-coupled pair and the sense devices of each cell were chosen by the
sweep of bench/sizing.tcl (``make sizing``). It sets their widths on the
extracted netlist of the layout, keeping the drawn wiring, and runs each
size at the three corners at 333 MHz. A size is kept only where, at every
corner:

* a change of D in the half of PC after the capturing edge (350 ps after
  its midpoint) costs less than 10 fJ per cycle over a change at the legal
  time, counted over the cell's VDD and PC,
* the held sense node stays within 0.25 V of its rail from PC's 10% point
  to the end of the capturing edge,
* setup is at most 10% of the period, and
* a capture scan stores the right value at every step. D changes at 12
  equal steps over the whole period before the capturing edge, at 300, 333
  and 500 MHz, from 0 to 1 and from 1 to 0 in both orders, and Q is read at
  the edge and the one after.

Among the sizes kept, the one with the least idle energy at the typical
corner is chosen. The tables below give the worst figure of each size over
the corners, with the largest count of wrong captures at one corner (of 288).

Both sweeps ran before the D-pin energy was taken out of a cell's energy.
Their idle figures hold no D-pin term, because D is constant, and each late
figure is the difference of two runs that both had the D-pin energy
subtracted, so only the difference of that energy between the late and the
legal change remains in it.

The sweep of pterf_1 ran on @SIZING_RUN@ (@SIZING_FOLDER@), as committed in
doc/sizing/pterf_1.txt.

@SIZING@

The sweep of nterf_1 ran on @NSIZING_RUN@ (@NSIZING_FOLDER@), as committed in
doc/sizing/nterf_1.txt. Its widths are not mirrored from pterf_1. A PMOS
pull-up drives less than an NMOS of its width, so the pull-ups are swept
from 0.30 to 0.80 um, and only the widest flips the narrowest pair within
the late-change limit at every corner.

@NSIZING@

``make doc`` also writes build/doc/energy_frequency.svg, the energy per cycle
of pterf_1 and sg13g2_dfrbp_1 against PC frequency (200, 333 and 500 MHz) at
the typical corner, from the supply integral of bench/energy_sweep.tcl.

10. PC clamp and pad
====================

PC enters the die unbuffered, because it is a resonant node. pc_clamp holds
it inside the core rails with a p+ diode in n-well (dpantenna, 62 x 80 um)
from PC to VDD and a gate-grounded sg13_lv_nmos (20 fingers of 2 um, L 0.13
um) from PC to VSS, whose gates reach VSS through a single contact. Above VDD
the diode conducts, and below VSS the NMOS turns on with PC as its source,
beside its drain junction. The diode is large because the kit's model gives
it a series resistance of 1.728e5 Ohm um2 and a high-injection knee of
2.957e-7 A/um2, so 10 mA needs several thousand um2 to stay within 1.5 V of
the rail at -40 C. The anode plate is cut into three strips below the 30 um
slit width. pc_clamp is a 66 x 94 um LEF block with PC, VDD and VSS on
Metal2 and its wells tied inside.

pc_pad is an 80 x 180 um pad on sg13g2_ioSite that abuts the sg13g2_io pads.
It carries every ring rail of those pads at their layers and positions, and
the PC ring rail in the gap between the iovdd and iovss bands (Metal3 to
Metal5 at 120.0 to 125.0 um, TopMetal1 at 120.64 to 124.36 um). It holds
pc_clamp, whose VDD and VSS reach the pad's vdd and vss bands on Metal3.
The pad carries no tap stripes of its own, because the kit's stripes tie the
substrate to iovss and to vss, and the clamp ties it to vss. PC reaches the
core side as a TopMetal1 pin (72 to 76 um, set into the vss band) and the
die edge on Metal2 to TopMetal2 (5 to 75 um, y 0 to 3 um).

The bond pad follows the flow's convention, as the kit's own pads do: the
pad cell brings PC to its outer edge on every metal, and the die's pad script
places the bond pad outside the cell. A bond pad inside the 180 um outline
would lie under rails that fill Metal3 to TopMetal2, and a taller outline
would not abut the kit's pads and corner. A strip built by
layout/pad_strip.py passes signoff's drc as the cell pc_pad_strip. It holds
sg13g2_IOPadIn, pc_filler_1, pc_pad, pc_filler_5, sg13g2_IOPadVdd,
pc_filler_10, a mirrored pc_pad, pc_railbreak, pc_pad, a mirrored
pc_filler_1 and sg13g2_IOPadOut4mA, and its extracted nets match its
schematic's three PC rail segments.

The DC bench (bench/dc_clamp.tcl) sweeps PC from -1.5 V to VDD + 1.5 V on the
extracted netlist, with iovdd at 3.3 V for the pad. The leakage is the
larger PC current of PC at 0 V and at VDD; the clamp voltages are read with
10 mA forced into and out of PC. The table below gives the figures of the
signoff run of @RUN@. The leakage energy is VDD times the larger leakage
over one 3 ns cycle, against 0.3 fJ of idle energy for one pterf_1. It is
DC leakage alone. The energy that pc_clamp and pc_pad take from a running
PC, and their capacitance on PC, are not measured. Both are far larger than
the leakage energy, because the junction capacitance of the 62 x 80 um
diode swings with PC every cycle and its displacement current flows through
the diode's series resistance. The leakage is the NMOS's off
current (a second ngspice run of that device alone gives 1.1726 nA at the
typical corner, as the bench does on the schematic), and the diode leaks
about 0.3 fA. The kit's diode model leaves out the forward bipolar effect,
so on silicon part of the current above VDD flows to the substrate.

@DC@

11. PC ring cells
=================

The PC ring rail runs beside the sg13g2_io rails in the gap between the
upper iovdd band and the iovss band. The ring cells carry every rail of the
kit's pads at its layers and positions, and the PC rail on Metal3 to Metal5
at 120.0 to 125.0 um and on TopMetal1 at 120.64 to 124.36 um. The table
below lists them.

============  ===========  ====================================================
Cell          Size (um)    Content
============  ===========  ====================================================
pc_filler_1   1 x 180      every rail and the PC rail, n-well across its width
pc_filler_5   5 x 180      every rail and the PC rail
pc_filler_10  10 x 180     every rail and the PC rail
pc_railbreak  5 x 180      every rail; the PC rail is open across it
pc_corner     180 x 180    every rail and the PC rail, turned at 45 degrees
============  ===========  ====================================================

None of them holds a device or a tap stripe, for the reason given for
pc_pad. A filler too narrow to join a rail's layers inside leaves that to
its neighbours, and signoff is told so. A kit cell narrower than 1.64 um
between two cells that carry the PC rail would bring the TopMetal1 rail ends
closer than TM1.b allows, so the rail is ended by pc_railbreak. pc_corner
sits on sg13g2_cornerSite and turns every band along lines at 45 degrees,
so that widths and spacings hold through the turn. The DC table of the ring
cells (rail resistance and the current from the PC rail to the other rails)
is not measured yet.
}]

set output [expr {[llength $argv] ? [lindex $argv 0] : [file join doc datasheet.rst]}]
file mkdir [file dirname $output]
set channel [open $output w]
puts -nonewline $channel $text
close $channel
