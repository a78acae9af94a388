===========================
VIRES Design Review Record
===========================

1. Scope
========

The findings below come from the review of the plan that preceded design
work. Each was shown with a concrete failing case. A second reading of the
plan and the locked specification added two cases (P1 and P2), and the
review of the hold remedy added S1 to S6. Before any die work, the review of
the Release 2 die added D1 to D6, and the review of the changed generator
plan added G1 to G5. The review of the characterisation cost added C1 to
C5, a report on running-sine delays added C6, and the review of the built
reset added E1 and E2. This record keeps every finding, its fix and the test or
run that covers it. A finding whose part is not built yet is held by the
named row of signoff/pending until that part and its test exist. No part of
the die is built yet.

2. Findings of the plan review
==============================

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A full-width Metal2 PC strap in every block row leaves 73 of the 84
       kit cells with a pin that has no legal Via1 place (sg13g2_inv_1 A and
       sg13g2_dfrbp_1 CLK among them) and cuts vertical Metal2 routing.
     - high
     - PC straps only in PC rows that hold VIRES cells and fill. Every VIRES
       signal pin keeps a Via1 place with its centre at or below y = 1.43 um
       or at or above y = 2.35 um.
     - checks/via1_place.tcl and its tests (tests/via1_place.test) on every
       committed row-cell LEF, and signoff's routed check, which passes DRC
       and LVS on the LFSR block with its PC rows.
   * - R2
     - A pterf_1 chain with Q wired to D passes data through two stages in
       one cycle, because the cell is transparent while PC is high (Th about
       1.2 ns, Tq about 0.3 ns at tt and 333 MHz).
     - high
     - Liberty states the true hold. Chain slices carry a hold delay so that
       Tq(min) plus the slice delay exceeds Th(max) at every corner, and the
       block's flow repairs hold from the Liberty arcs.
     - Liberty hold tables at three corners, re-simulated by the own
       constraint test. The delay-cell slices could not hold at ff (S1), so
       a slice is now one pterf_1 and one nterf_1, and the chain rows
       ``pterf_1_chain_errors``, ``pterf_1_chain_errors_300mhz`` and
       ``pterf_1_hold_margin`` pass at three corners. The two-phase block
       meets hold at every corner with no hold buffer (block/report.md).
   * - R3
     - pterfr_1 with a clear NMOS on Q leaves Q_N following X while the
       clear is held, so Q and Q_N disagree.
     - high
     - One PMOS from VDD to D_b gated by RESET_B, a synchronous active-low
       reset with no recovery or removal arc.
     - The reset bench (bench/reset_flop.tcl, spec rows
       ``pterfr_1_reset_errors``, ``pterfr_1_reset_held`` and
       ``pterfr_1_fight_check``) runs the extracted pterfr_1 at three
       corners and 333 and 500 MHz, and every edge around a reset stores the
       right bit. signoff's logic runs pterfr_1's own vectors against its
       Verilog model at three corners; its liberty and arcs wait for its
       Liberty (case C1, ``vires:liberty:pterfr_1/*``).
   * - R4
     - A PC ring rail 5.0 um wide on TopMetal1 at 120.0 to 125.0 um leaves
       1.0 um to the iovdd and iovss bands, against TM1.b of 1.64 um.
     - medium
     - The TopMetal1 part of the rail lies at 120.64 to 124.36 um, and the
       ring has its own corner cell.
     - Ring cells are not built; ``vires:drc:pc_corner`` and the other ring
       rows are pending.
   * - R5
     - Characterisation cannot close in CI at 3,000 runs of 2 to 5 s, and
       ngspice uses two threads unless told otherwise.
     - high
     - Short decks, one thread a run, a bound of 500 runs a cell and
       corner. Each setup and hold point gallops from its seed to 2 ps. A
       table that the committed Liberty holds is seeded from its committed
       figures (section 8); a new table is searched in waves, with the inner
       points seeded from their row and column heads. One settled-Tq run
       serves every data ramp of a PC transition. The second data history is
       tried once at every point. A probe of the extracted netlists on 2026-12-21, with
       that trial at every point, found the second history 1 ps worse at
       nterf_1's own test point (slow corner, 200 ps ramp, 333 MHz, setup
       of D rising) while no corner point of that table moved, so limiting
       it to tables whose corner points move would have missed it.
     - char/engine.tcl fails a characterisation at the 501st run of a cell
       and corner, and char/char.tcl prints the run count and CPU time of
       each cell and corner (tests/char.test covers the engine and the table
       search). CI prints the wall and CPU time of every step in its closing
       table.
   * - R6
     - An energy cross-check that adds the rising-half and falling-half
       integrals cannot see a flipped current sign or a wrong window.
     - medium
     - A second, resonant account on an LC tank, and an RC hand check of
       both loss and recovery.
     - Spec rows ``pterf_1_accounting``, ``energy_rc_loss`` and
       ``energy_rc_recovery`` at three corners, and the fault
       energy_pc_sign, which ``pterf_1_accounting`` catches.
   * - R7
     - With the machine's default PDK (another kit), the kit's .spiceinit
       cannot find cornerMOSlv.lib and every ngspice run fails.
     - medium
     - The Makefile and .ci/run set PDK=ihp-sg13g2 themselves.
     - .ci/run on a clean clone with an empty HOME and PDK set to another
       kit.
   * - R8
     - signoff's logic walk moves D while PC is high, where the transparent
       pTERF follows it, so a correct cell fails.
     - high
     - Every TERF cell gives its own vectors, and the project's own
       constraint test re-simulates setup and hold.
     - signoff's logic and arcs checks on pterf_1 with its own vectors at
       three corners, and checks/constraint_test.tcl at three corners and
       at 300 MHz (tests/constraint_test.test).

3. Cases of the second reading
==============================

The two cases below were found by reading the plan and the specification.
P1 was then run on the chain bench, and P2 was met by the drawn pc_pad.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Th is set by the PC waveform and does not shrink on fast silicon,
       while Tq and the slice delay do. A slice that just meets the hold
       margin at tt (0.26 + 0.94 - 1.20 = 0 ns) misses by 120 ps on a die
       10% faster, and a PC 10% slower stretches Th to 1.33 ns.
     - high
     - The chain bench and the block's hold analysis also run at ff,
       1.32 V, -40 C and at the lowest PC frequency allowed, before the
       hold remedy is chosen. The slow-corner setup check stays.
     - The case holds. The chain bench, run by signoff at the three corners
       and at 333 and 300 MHz, gives 49 shift errors at ff at both
       frequencies and 19 at tt at 300 MHz (signoff run of 2026-12-21
       00:22 UTC). With slices of one pterf_1 and one nterf_1 the chains
       make no error at any corner or frequency, and the least stage hold
       margin is 474.1 ps at ff, 708.9 ps at tt and 1082.7 ps at ss
       (signoff run of 2026-12-21 10:09 UTC, in the CI run on commit
       cfdb2fc).
   * - P2
     - pc_pad is 80 x 180 um and carries every sg13g2_io rail, which fill
       Metal3 to TopMetal2 over the whole height but a 7 um gap. A TopMetal2
       bond pad anywhere in that area shorts PC to a rail or cuts it.
     - high
     - The bond pad sits outside the 180 um rail area at the outer edge of
       the ring. PC runs under the rails on Metal2 to the clamp and the
       core-side pin. As built, pc_pad follows the flow's convention of the
       kit's pads: PC reaches the outer edge on Metal2 to TopMetal2, and the
       die's pad script places the bond pad, so the outline stays 80 x 180 um
       and abuts the kit's pads.
     - signoff's drc, lvs and lef on pc_pad, and drc on pc_pad_strip (pc_pad
       in both flips between kit pads). The pad script is held by
       ``die:pc_pad_bond_pad`` in signoff/pending.

4. Review of the hold remedy
============================

After the first layout, pterf_1 was measured transparent while PC is high,
and a change of the sense-device ratio was proposed to make it
edge-triggered. The changed plan was worked through by reading and by
schematic-level ngspice runs of the pterf_1 schematic, and the proposal was
dropped. The cell keeps the flipping ratio, and pTERF and nTERF stages
alternate. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With PMOS of 0.15 um against pull-downs of 0.30 um, a late pull-down
       flips the pair. Th is 0.99 ns at tt and 1.14 ns at ff, hold repair
       adds 33 buffers to a 16-flip-flop block, and the chain with
       delay-cell slices makes 49 shift errors at ff.
     - high
     - Data inputs of pTERF cells change only while PC is low. Chains and
       blocks alternate pTERF and nTERF stages. The fast corner joins the
       specification, with a chain row at 300 MHz.
     - Chain rows ``pterf_1_chain_errors``, ``pterf_1_chain_errors_300mhz``
       and ``pterf_1_hold_margin`` at three corners on slices of one pterf_1
       and one nterf_1, all met. The block's hold buffers and slack at ff
       are in its report.
   * - S2
     - With the holding ratio, Th with D changed in the previous cycle is
       about twice Th with D constant, and exceeds Tq at ff.
     - high
     - The holding ratio is dropped. Setup and hold are characterised from
       the worse of the two histories.
     - char/flipflop.tcl searches both histories. checks/constraint_test.tcl
       re-simulates both at three corners and at 300 MHz.
   * - S3
     - With the holding ratio, a change of D while PC is high makes the
       late pull-down fight the PMOS until PC falls (45 to 170 fJ per change).
     - high
     - The flipping ratio is kept for every pTERF cell. The energy bench
       adds an active figure with D changing a Tq after the edge.
     - The sizing sweep (bench/sizing.tcl) keeps only sizes whose late
       change costs under 10 fJ per cycle over a change at the legal time,
       at every corner, for pterf_1 and for nterf_1 (whose late pull-up
       fights the pair from VDD). The energy bench prints the late active
       figure of both cells.
   * - S4
     - nterf_1 with mirrored holding widths fails to capture at tt, because
       the floating node is bootstrapped above VDD and overpowers the weak
       pull-up.
     - high
     - nterf_1 is sized by its own sweep with a capture scan over the whole
       period at every corner and at 300 and 500 MHz.
     - The nterf_1 sweep (bench/sizing.tcl, doc/sizing/nterf_1.txt) runs
       the capture scan at every size and corner at 300, 333 and 500 MHz,
       and its table is in the datasheet's Sizing section. A test
       (tests/sizing.test) runs the scan on the mirrored holding widths,
       which fail at nine twelfths of a period and store at three.
   * - S5
     - pterfr_1 with weak pull-downs and a reset PMOS that holds D_b at 85 to
       91% of VDD resets one or two edges late at ss.
     - high
     - The reset is judged by storing 0 at the next edge with the held node
       below 0.25 V at every corner and at 500 MHz.
     - The reset bench (bench/reset_flop.tcl) asserts RESET_B while PC is
       low with D held at 1, at three corners and at 333 and 500 MHz. The
       next edge must store 0 with the held node X below 0.25 V
       (``pterfr_1_reset_held``), and the edge after release must store 1
       (``pterfr_1_reset_errors``).
   * - S6
     - Dropping the own constraint test wherever signoff's logic walk passes
       would leave the history-dependent hold unchecked.
     - medium
     - Every TERF cell keeps its own vectors and the own constraint test.
     - The own vectors of pterf_1 in signoff/vires.toml and
       checks/constraint_test.tcl, run by ``make check``.

5. Review of the Release 2 die
==============================

The plan of the die and the budgets (the architecture, sections 10 and 11)
was worked through before any die work, by hand calculation from the kit's
Liberty and netlists and by three ngspice decks of ideal parts. The decks
used an inductor with a Q of 30, a 1 pF tank, the chain's idle loss as a
resistor and a 10 Ohm switch. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A cycle without a replenish pulse lowers the PC peak by
       exp(-pi / Q_L). That is 9.9% with the inductor alone at Q = 30 and
       19.6% with the chain's idle loss added (Q_L = 14.4), so any skipped
       cycle breaks a limit of 5% on the peak.
     - high
     - The limits follow from Q_L. The switch must close in fewer cycles at
       activity 0 than at 1, every steady PC peak must lie within 0.80 to
       1.10 of its target, the mean peaks at activity 0 and 1 within 5% of
       each other, PC between -0.3 V and VDD + 0.3 V, and the real slices of
       the load must shift every bit. A closed-loop probe then pulsed
       every other cycle at both activities with Q_L about 18, so the tank
       gets an on-chip capacitor of about 3 pF and the inductor a Q of at
       least 50 (Q_L about 40).
     - The generator transient's rows (share of cycles with a pulse at each
       activity, least and greatest peak, mean peaks, PC range, shift errors
       of the real slices). The transient is not written, and
       ``die:generator_transient`` and ``die:controller_transient`` hold
       the finding.
   * - D2
     - The switch pulse width comes from delay lines, whose delay changes by
       a factor of 2.23 between ff and ss (sg13g2_inv_1 at 23 fF, kit
       Liberty), so the pulse energy changes by a factor of 3.3 to 4.2. A
       pulse sized for the idle loss at ff (about 90 fJ, 307 ps) puts about
       300 fJ into a tank of 146 fJ at ss. The next peak reaches 1.386 V at
       VDD = 1.08 V and the next trough -0.22 V.
     - high
     - The pulse width has four settings (WID0 and WID1), chosen for each
       corner in simulation. The bench states the pulse energy at each
       corner.
     - The generator slices' benches at three corners and the generator
       transient at tt and ss. Held by ``die:gen_delay`` and
       ``die:generator_transient``.
   * - D3
     - With d3 allowed within 10% of the period of the PC peak, PC can be
       sampled at 81% of its amplitude (cos 36 degrees), and the loop then
       settles 24% high. From delay lines, the half period from pulse to
       peak spreads by 1.25 ns between ff and ss, more than four taps
       0.15 ns apart can trim. A CLK_REF 1% off resonance drifts 30 ps in
       every free-running cycle.
     - high
     - d3 is taken from the falling edge of CLK_REF through a delay line
       matched to the one that places the pulse. Four TAP settings (TAP0 and
       TAP1) 0.1 ns apart trim the rest, and after trimming d3 must land
       within 150 ps of the PC peak at every corner.
     - The generator slices' bench, with d3 against the simulated PC peak
       at three corners. Held by ``die:gen_delay`` and ``die:gen_control``.
   * - D4
     - The inductor was chosen from the on-chip capacitance alone. With
       1 pF on chip, 0.23 pF off chip (package pin, board pad and inductor)
       moves the resonance below 300 MHz, and 0.5 pF moves it to 272 MHz. A
       PC ring rail around the whole die adds about 0.12 pF a side.
     - medium
     - The PC ring rail spans only pc_pad and its fillers between two
       pc_railbreak cells. The tank estimate includes the package and the
       board, and the transient includes a package model (bond wire about
       1.5 nH, pin and board pad about 0.5 pF). On the bench the resonance
       is found with an external sine before CLK_REF is set to it.
     - The generator transient with the package model, and the extracted PC
       capacitance of the die in the datasheet. Held by
       ``die:generator_transient``, ``die:pad_ring`` and
       ``die:tank_resonance``.
   * - D5
     - The die benches cannot fit in 25 CPU minutes. Two chains at two
       corners in three cases, at about one CPU minute a cycle for a
       64-slice chain, and at least 70 cycles of the generator transient
       need at least 37 CPU minutes. The budget table also added up to the
       200-minute plan with no margin.
     - medium
     - The chain bench runs idle in the costlier state only and active, at
       the typical and slow corners (eight runs). The generator transient
       uses 8 real slices and a calibrated equivalent of the rest. The
       budget lines are set again from measured runs, and every CI step
       prints its CPU time.
     - CI's printed step CPU times, compared with the budget table of the
       architecture, section 11. The die benches do not exist yet, and
       ``die:bench_cpu_time`` holds their line.
   * - D6
     - RESET_B and PDIN come from pads with no timing relation to PC, so
       about half of the reset releases and data changes reach a pTERF cell
       while PC is high, against the data rule of the architecture,
       section 3.1. A good die could then fail its self-test.
     - low
     - Every pad input into pTERF cells first passes one nterf_1 stage,
       whose output changes only while PC is low.
     - The die's schematic, and a function check of the self-test block
       with RESET_B changing at random phases of PC. Held by
       ``die:schematic`` and ``die:self_test_function``.

6. Review of the changed generator plan
=======================================

After the closed-loop probe, the generator plan (the architecture,
section 10.4) was changed to a 3 pF on-chip tank capacitor and an inductor Q
of at least 50, and the change was worked through again. The probe of ideal
parts was rebuilt in ngspice and run at 3.36 pF with Q = 60 and at the plan's
own limits (4.35 pF, Q = 50), together with a start-up from rest. DC and
gate-charge runs of sg13_lv_nmos were made at three corners, and the kit's
MIM rules were read. Both probe runs skipped cycles visibly and held the
peak, with 10 of 30 idle cycles pulsed and every peak within 0.92 to 1.02 of
VDD. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The transient needs about 89 to 119 cycles (settling, 30 steady
       cycles at each activity and about 12 cycles after each step before
       the switching pattern changes). At 5.3 CPU s a cycle with ideal parts
       that is 8 to 10.6 CPU minutes a corner in one serial run, against the
       70 cycles and 9 CPU minutes planned. The probe's active count also
       included transition cycles.
     - medium
     - Start-up from rest is a short run of its own, and the steady run
       starts from its saved state. Steady cycles are counted only after the
       switching pattern has changed, and the corners run in parallel. The
       budget line of the die benches is 60 CPU minutes and is set again
       from the measured bench.
     - CI's printed CPU time of the die benches and the cycle counts that
       the transient prints. Held by ``die:generator_transient`` and
       ``die:bench_cpu_time``.
   * - G2
     - The quoted inductor loss (60 fJ) and supply draw (91 and 106 fJ)
       hold only for 3.36 pF at Q = 60. At Q = 50 and 4.05 to 4.65 pF the
       loss is 92 to 105 fJ at tt and about 111 fJ at ff, and the probe at
       the plan's limits drew 128.6 and 144.6 fJ.
     - medium
     - The loss is stated from Q = 50 and the extracted total (about 100 fJ
       a cycle), together with the switch's gate drive (about 218 fJ a
       pulse). The datasheet gives both beside the chain's energy.
     - The energy ledger of the generator transient at tt and ss. Held by
       ``die:generator_transient``.
   * - G3
     - The regulated trough sits 0.100 to 0.145 V above VSS, so even a
       well-timed switch dumps half C V squared, 22 to 45 fJ a pulse. The
       plan's limit of 10 fJ cannot be met, and a slow turn-on does not
       change that.
     - low
     - The limit is dropped. The dump of each pulse is reported in the
       ledger, and the slow turn-on is judged by its timing alone.
     - The ledger of the generator transient. Held by
       ``die:generator_transient``.
   * - G4
     - A 60 nH inductor with the table's 4.65 pF resonates at 301 MHz with
       typical passives and at about 290 MHz with the passives at their slow
       corner, below the floor of 300 MHz.
     - low
     - L is chosen from the extracted total (about 49 to 56 nH), and the
       resonance must stay at or above 300 MHz with the passives at their
       slow and fast corners.
     - The generator slices' bench, with the resonance of the extracted
       tank at both passive corners. Held by ``die:tank_resonance``.
   * - G5
     - The deck behind the quoted probe figures was not kept, and its
       active count included transition cycles.
     - low
     - The deck is kept with the other probes, and the plan quotes counts
       over the steady window only (8 of 30 idle, 10 of 30 active).
     - No test in the project, because the probe deck is not part of it.

7. Layout notes
===============

The architecture gives Via1 centres at or below 1.43 um and at or above
2.35 um, which assumes a 0.005 um Metal2 enclosure across the strap. A router
that puts the 0.05 um end cap across the strap needs 1.38 um and 2.40 um. The
own check uses the architecture's limits. Every pin of pterf_1 also has a
place within the tighter limits (D at y = 2.665 um, Q at 0.645 um and Q_N at
1.135 um, as printed by the check on lef/pterf_1.lef).
Every pin of pterfr_1 has a place within the tighter limits as well (D at
y = 2.665 um, RESET_B at 0.645 um, Q at 0.645 um and Q_N at 1.135 um, as
printed by the check on lef/pterfr_1.lef).

8. Review of the characterisation cost
======================================

pterfr_1 did not fit the bound of 500 runs a flip-flop and corner (C1), so
the searches were changed. Every point now gallops from its seed to 2 ps,
and a table that the committed Liberty already holds is seeded from its
committed figures. The change and the options for C1 were given, with the
characteriser's code and the run counts below, to one reviewer who had no
part in them. The reviewer worked by reading and by runs of a copy of the
characteriser at tt, and reported C2 to C5, which are fixed. The reviewer
found the galloping search sound in 336 stand-in cases (both directions, a
seed on the boundary, up to 5000 steps away) and found that a seeded run
moves a committed figure that is too optimistic by at least one step, so a
stale table cannot pass unchanged.

Since delays are measured under a running sine (C6), a seeded run of
pterf_1, nterf_1 or pterf_2 takes 293 to 318 runs and 103 to 143 CPU s a
corner (make check of 2026-12-22; the setup and hold searches are as before,
223 runs in all before C6), and every figure of the three Liberty files
comes out as committed. The first characterisation
of pterfr_1, with D shaped on pterf_1's committed tables, takes 634, 574 and
714 runs at tt, ff and ss. A run seeded from those tables takes 385 to 388
and returns all 96 setup and hold figures unchanged. These counts come from
runs of 2026-12-21 on the extracted netlists, the first ones with the bound
lifted in a scratch copy of the characteriser, and their tables are not
committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - pterfr_1 has two constrained inputs, D and RESET_B, so it has eight
       setup and hold tables of 12 points, each searched to 2 ps in both
       data histories. Its first characterisation needs 574 to 714 runs
       against the bound of 500. Even with perfect seeds a run needs 385 (97
       runs outside the tables and three a point), and RESET_B's hold table
       for RESET_B falling does not follow D's shape. A coarser grid for
       RESET_B was measured unsafe: without the 300 MHz column its hold for
       RESET_B falling is 38 to 39 ps optimistic, and without the 0.2 ns
       row D's setup is 21 ps optimistic. A bound counted per constrained
       input for a cell's first characterisation would fit, but it eases the
       bound. pterf_and2_1, with four constrained inputs, would need at least
       97 + 3 x 192 = 673 runs even when seeded.
     - high
     - None taken. The bound stays at 500 for every run, so pterfr_1 has no
       Liberty, and its liberty, arcs and routed items stay pending. Its
       logic is judged on its Verilog model, which carries no delays.
       Raising the bound for a first characterisation is a change of the
       plan's budget for its owner to decide.
     - ``vires:liberty:pterfr_1/*`` and the rows beside it in
       signoff/pending.
   * - C2
     - A committed table that is off by the same amount everywhere made a
       seeded run dearer than an unseeded one, because all twelve points
       paid the shift: pterf_1 took 543 runs with every table 20 ps off.
     - high
     - The first point is searched alone, and the others are seeded from
       their committed figures moved as far as it moved (247 runs at 20 ps
       off, 255 at 60 ps).
     - tests/char.test, tables seeded from figures moved by 20 ps either way
       and by point.
   * - C3
     - Tasks that needed the same settled-Tq reference at once each ran it,
       32 of 255 runs of a seeded pterf_1.
     - medium
     - One reference run a key, with the other tasks waiting for it.
     - tests/char.test, shared and failed reference runs.
   * - C4
     - A search that never changes its outcome gallops to offsets far
       outside the deck, which ngspice only warns about.
     - low
     - A trial that would move its change outside the deck, or before the
       change of its history, stops the run.
     - tests/char.test, trials just past the end of the deck and before it.
   * - C5
     - A missing seeds file was skipped silently, and the build rule did not
       depend on the committed Liberty that it reads.
     - low
     - The characteriser notes the missing file, and the rule depends on the
       committed Liberty.
     - tests/char.test, a missing seeds file.
   * - C6
     - Delays came from a half-sine PC edge, max_capacitance from 333 MHz
       alone; under the running sine nterf_1's Q fell 11 to 25% late at
       500 MHz.
     - high
     - Running-sine delays; max_capacitance at every transition.
     - full-sine bench rows.

9. Review of the built reset
============================

Once pterfr_1 was drawn, its reset was given, with the brief and the plan,
to one reviewer who had no part in it. The reviewer worked by reading and by
ngspice runs of the extracted pterfr_1 and pterf_1 with ideal PC and data
sources. The reset bench's figures were reproduced at every corner (held
node 0.017 to 0.046 V, D_b 0.8971 to 1.0828 V, fight current 43.74 to
128.40 uA), and a DC load line of the two devices gave the fight current
within 0.1%. Assert and release at 25 phases of the low half, at three
corners and 300, 333 and 500 MHz, stored every bit on its own edge, and two
random sequences of 24 edges at nine corner and frequency points matched the
Verilog model. With RESET_B high, pterfr_1's idle energy is within 0.4% of
pterf_1's at every corner. The reviewer reported E1 and E2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - At ss and 500 MHz, RESET_B falling on a 0.8 ns ramp with its midpoint
       350 ps after the PC trough resets one edge late, where pterf_1 with
       the same ramp on D stores on time. The reset PMOS must beat the first
       inverter's NMOS, so RESET_B acts only near the bottom of its swing;
       driven by an nterf_1 with 20 fF on the net, the reset is one edge late
       as well. RESET_B's setup for a 1.0 ns ramp is 351 to 367 ps, against
       123 to 218 ps for D.
     - medium
     - Not taken yet. A reset PMOS of 1.6 um stores on time in the same
       case (an edited extracted netlist), at 2% more energy while the reset
       is held and no change when idle; it is not drawn. RESET_B's setup per
       ramp belongs in the Liberty, which waits for C1.
     - ``bench:reset_pterfr_1:late_assert`` in signoff/pending.
   * - E2
     - At ss and 500 MHz, RESET_B falling on a 0.1 ns ramp 100 ps after the
       trough lifts the held node X to 0.407 V against the 0.25 V limit of
       the reset bench, although the right bit is stored with its settled
       Tq. D on pterf_1 does the same (0.466 V), so the limit judges the
       timing of the change more than the reset.
     - low
     - Not taken yet. The bench changes RESET_B at the trough; a limit by
       stored bit and Tq, or a stated latest change, would judge the case.
     - ``bench:reset_pterfr_1:late_assert`` in signoff/pending.
