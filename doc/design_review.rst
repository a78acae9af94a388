===========================
VIRES Design Review Record
===========================

1. Scope
========

The findings below come from the review of the plan that preceded design
work. Each was shown with a concrete failing case. A second reading of the
plan and the locked specification added two cases (P1 and P2), and the
review of the hold remedy added S1 to S6. This record keeps every finding,
its fix and the test or run that covers it. A finding whose part is not built
yet is covered by the named row of signoff/pending until that part exists.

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
     - pterfr_1 is not built; its checks are pending
       (``vires:lvs:pterfr_1`` and the rows beside it).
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
     - Short decks, bisection seeded from the neighbouring grid point, one
       thread a run, a bound of 500 runs a cell and corner.
     - char/engine.tcl stops at the 500th run of a cell and corner. CI
       prints each corner's run count and each step's time.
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
P1 was then run on the chain bench. pc_pad is not drawn, so P2 was not
simulated.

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
       the ring. PC runs under the rails on Metal1 and Metal2 to the clamp
       and the core-side pin, and the LEF outline includes the pad.
     - ``die:pc_pad_bond_pad`` in signoff/pending, with the pad's other
       rows.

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
     - pterfr_1 is not built; its checks are pending
       (``vires:lvs:pterfr_1`` and the rows beside it).
   * - S6
     - Dropping the own constraint test wherever signoff's logic walk passes
       would leave the history-dependent hold unchecked.
     - medium
     - Every TERF cell keeps its own vectors and the own constraint test.
     - The own vectors of pterf_1 in signoff/vires.toml and
       checks/constraint_test.tcl, run by ``make check``.

5. Layout notes
===============

The architecture gives Via1 centres at or below 1.43 um and at or above
2.35 um, which assumes a 0.005 um Metal2 enclosure across the strap. A router
that puts the 0.05 um end cap across the strap needs 1.38 um and 2.40 um. The
own check uses the architecture's limits. Every pin of pterf_1 also has a
place within the tighter limits (D at y = 2.665 um, Q at 0.645 um and Q_N at
1.135 um, as printed by the check on lef/pterf_1.lef).
