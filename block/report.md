# LFSR Self-Test Block: Routed Results

## 1. Design

The block lfsr_selftest is an 8-bit pattern generator and an 8-bit signature register, built from 16 pterf_1 flip-flops clocked by the power-clock PC. The pattern generator is a Fibonacci LFSR on x^8 + x^6 + x^5 + x^4 + 1, which steps through all 255 nonzero states. While seed_load is high, it shifts in seed_in in place of its feedback. The signature register is a MISR on the same polynomial that folds the LFSR state in every cycle and is held at zero while seed_load is high. The flip-flops are instantiated by name (lfsr_0 to lfsr_7, misr_0 to misr_7) in block/rtl/lfsr_selftest.v, and the logic around them is synthesised onto sg13g2_stdcell. PC is the only clock.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| PC | input | power-clock, 333 MHz sine, TopMetal1 pin on the PC stripe |
| seed_load | input | high: shift seed_in into the LFSR and clear the signature |
| seed_in | input | serial seed, most significant bit first |
| signature[7:0] | output | MISR state |
| VDD, VSS | supply | TopMetal1 and TopMetal2 ring pins made by the platform's PDN script |

The tester is expected to move seed_load and seed_in at the falling PC midpoint, while every pTERF flip-flop is opaque. The SDC states this as an input delay of half the period. Note that an all-zero seed locks the LFSR at zero.

## 2. Physical Design

The flip-flops sit in two PC rows, LFSR in one and MISR in the other, placed FIRM with the row's orientation before global placement (block/floorplan.tcl). Each band of 8 cells (104 sites) is centred in its 120-site row. Placement blockages cover the 16 free sites of each PC row during placement and are lifted before filler insertion (block/fill.tcl). The PC rows then hold flip-flops and sg13g2_fill cells alone. block/filled.tcl stops the flow if a PC row has an empty site or any other cell. The PC network is drawn by block/pdn.tcl after the platform's PDN.

The geometry of the PC network is given below, in block coordinates.

| Item | Value |
|---|---|
| PC rows | ROW_4 (y = 34.02 um, N) and ROW_10 (y = 56.70 um, N) |
| Metal2 straps | full row width, 0.30 um wide, centred at y = 35.91 and 58.59 um (row y + 1.89 um) |
| TopMetal1 stripe | one, 1.64 um wide, centred at x = 43.24 um, over the full core height |
| Nearest supply stripe | VSS at x = 30.74 to 32.94 um, 9.48 um from the PC stripe |
| Via stack at each crossing | 2 x Via2_XX, 2 x Via3_XX, 2 x Via4_XX, 1 x TopVia1EWNS |
| Metal3 and Metal4 pads | 1.00 x 0.30 um (0.30 um2, above the 0.144 um2 minimum) |
| Metal5 pad | 1.00 x 0.62 um |
| PC pin | TopMetal1, the stripe itself |

The stripe pitch is 50 um and the first stripe is placed half a pitch into the core, which gives this 57.6 um wide core one stripe. PC is a special net with special pins. Detailed routing leaves it alone, the clock tree step finds no clock net (CTS-0083) and write_def keeps the pins on net PC. By a hand estimate from the kit's Metal2 sheet resistance (0.103 ohm per square), the strap from the stripe to the farthest PC pin has about 9 ohm and carries about 15 fF, which puts the PC skew along a row near 0.1 ps. STA treats PC as ideal.

## 3. Flow

OpenROAD flow scripts run the ihp-sg13g2 platform from block/config.mk with work folders under build/block/flow. The kit's LEF, Liberty and GDS are taken from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell (release 0.1.4) instead of the platform's older copies. VIRES adds lef/pterf_1.lef, build/gds/pterf_1.gds and one Liberty per corner. The flow times the block at three corners, named by CORNERS and read from SLOW_LIB_FILES, TYP_LIB_FILES and FAST_LIB_FILES, so repair sees setup at slow and hold at fast. The final odb, DEF, GDS, Verilog, SPEF and SDC are copied to build/block/6_final.*.

The corners and their Liberty files are listed below.

| Corner | Kit Liberty | VIRES Liberty |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C.lib | lib/vires_slow_1p08V_125C.lib |
| typ | sg13g2_stdcell_typ_1p20V_25C.lib | lib/vires_typ_1p20V_25C.lib |
| fast | sg13g2_stdcell_fast_1p32V_m40C.lib | lib/vires_fast_1p32V_m40C.lib (provisional) |

The fast VIRES Liberty will be characterised again. Every figure in sections 4 and 5 is printed by `make block` followed by `make block-check` and changes with it.

The settings that differ from the platform are listed below.

| Setting | Value | Reason |
|---|---|---|
| DIE_AREA, CORE_AREA | 94.08 x 94.50 um, core 57.60 x 56.70 um | the platform's TopMetal2 stripes need a core at least 53.6 um high |
| PLACE_DENSITY | 0.55 | platform default 0.65 |
| HOLD_SLACK_MARGIN | 0.05 ns | hold slack after extraction stays at or above zero |
| OR_SEED | 7 | fixed seed of the detailed router |
| FILL_CELLS | sg13g2_fill_8, _4, _2, _1 | no decap cells |
| PC input transition | 0.886 x 0.6 / 0.8 = 0.6645 ns | see the note below |

The flow sets a propagated clock after CTS. OpenSTA reads a port's input transition in the kit's 20 to 80% thresholds and scales it by 0.8 / 0.6 at the pterf_1 PC pins, whose Liberty uses 10 to 90%. In the first runs a port transition of 0.886 ns reached the PC pins as 1.181 ns, which raised the typical hold time of pterf_1 from 1.05 to 1.51 ns. The SDC now gives the port 0.6645 ns, and the pins see 0.886 ns with the ideal and with the propagated clock. The kit's fast Liberty uses the same 20 to 80% thresholds, so the conversion holds at every corner.

The runs behind this report are listed below. Other simulations shared the machine, which explains the spread of wall times.

| Run | Command | Started (date -u) | Wall time | Flow's own steps |
|---|---|---|---|---|
| A | make block BLOCK_CORES=4 | Sun Dec 20 22:44:05 UTC 2026 | 102 s | 47 s |
| B | make -W block/config.mk block BLOCK_CORES=4 | Sun Dec 20 22:48:47 UTC 2026 | 133 s | 68 s |
| C | make block-check, on run B | Sun Dec 20 22:51:02 UTC 2026 | 15 s | |
| earlier | make block, slow and typ only, NUM_CORES = 6 | before the commit that added the block, not recorded | 81 s | 29 s |

Runs A and B gave an identical DEF and Verilog, and SPEF files that differ only in the date line. The wall time is the "step block" line and the steps are the elapsed table at the end of build/log/block.txt. In run B, CTS with hold repair, global routing and detailed routing took 11, 18 and 23 s.

## 4. Results

The size and cell figures of the routed block are listed below. They come from block/figures.tcl on build/block/6_final.odb in run C, beside the earlier two-corner figures that they replace.

| Figure | Three corners (run C) | Two corners (earlier) |
|---|---|---|
| Die | 94.08 x 94.50 um | 94.08 x 94.50 um |
| Core | 57.60 x 56.70 um, 15 rows | 57.60 x 56.70 um, 15 rows |
| Cells without fill | 103 | 94 |
| Flip-flops (pterf_1) | 16 | 16 |
| Hold buffers | 26 sg13g2_dlygate4sd3_1 | 33 (31 sg13g2_dlygate4sd3_1, 2 sg13g2_buf_1) |
| Port buffers | 10 | 10 |
| Repair buffers (repair_design and setup repair) | 26 | 10 |
| Synthesised logic cells | 25 | 25 |
| Fill cells | 179 | 175 |
| Cell area with hold buffers | 1353.5 um2 | 1333.6 um2 |
| Cell area without hold buffers | 929.0 um2 | 812.9 um2 |
| Core utilisation | 41.4% | 40.8% |

The hold buffers add 46% to the cell area. Hold repair after CTS inserted 35 sg13g2_dlygate4sd3_1, which moved the worst hold slack that it reports from -0.897 to -0.739 ns and ended with RSZ-0064 (4_1_cts.log). Setup repair after global routing then found 7 endpoints with setup violations, removed 9 buffers and inserted 17, and the hold repair that follows added none and ended with RSZ-0064 at -0.684 ns (5_1_grt.log). The counts after each step come from block/figures.tcl with BLOCK_ODB set to 4_1_cts.odb and 5_1_grt.odb of run B.

The worst slacks of the routed block are listed below. They come from block/sta.tcl in run C on build/block/6_final.v and 6_final.spef with block/constraint.sdc, with ideal PC of 0.886 ns transition and the kit and VIRES Liberty of each corner.

| Corner | Setup, run C | Hold, run C | Setup, earlier | Hold, earlier |
|---|---|---|---|---|
| slow_1p08V_125C | 0.123 ns | 0.218 ns | 0.269 ns | 0.850 ns |
| typ_1p20V_25C | 0.823 ns | -0.375 ns | 0.831 ns | 0.025 ns |
| fast_1p32V_m40C | 1.004 ns | -0.767 ns | not timed | not timed |

The worst setup path is misr_2 to the port signature[2] at slow, and the worst hold path is lfsr_7 to lfsr_0 at fast, where pterf_1 holds for 1.227 ns after the PC midpoint. Hold fails at fast and at typ, hold repair reported all 16 flip-flop D pins as violating (RSZ-0046 in both logs), and block/sta.tcl and make block-check exit non-zero. This is the measured price of the single-phase block. pterf_1 is transparent while PC is high, so each flip-flop to flip-flop path must be slower than that hold at ff and still meet setup at ss.

A hand calculation shows that delay cells cannot open that window. The figures are from `report_checks -to misr_3/D` (min path at fast, max path at slow) in an OpenSTA session that sourced block/load.tcl on the outputs of run B, and from the stage comparison of section 5.

| Quantity | Value |
|---|---|
| Hold of misr_3 at fast | 1.231 ns |
| Clock to Q of lfsr_3, start of the min path, at fast | 0.241 ns |
| Delay needed after Q at fast | 0.990 ns |
| sg13g2_dlygate4sd3_1 delay, slow over fast | 0.5805 / 0.2427 = 2.39 |
| The same delay at slow | 2.37 ns |
| Setup required time of misr_3 at slow | 3.079 ns |
| Clock to Q of misr_2, start of the max path, at slow | 0.777 ns |
| Delay allowed after Q at slow | 2.302 ns |

Even a path made of delay cells alone, with equal min and max paths, would miss setup at slow by 0.07 ns before the 0.05 ns hold margin is added. OpenSTA reports misr_3 at -0.347 ns hold at fast and 0.128 ns setup at slow. The remedy is the alternation of pTERF and nTERF stages (VIRES Energy-Recovering Cell Library and Test Die: Architecture, section 3.1), which needs nterf_1 in the block.

block/sta.tcl prints the worst slack of each check at each corner, then the worst over all corners with its corner and path. On a tie the corner listed first (slow, typ, fast) is named. It exits non-zero on any negative slack, on any input that cannot be read or linked, including a missing or unreadable fast Liberty, on a driver without parasitics other than PC and unconnected outputs, and on any check_setup warning. BLOCK_LIBERTY names another folder of VIRES Liberty files. Its tests are tests/block_sta.test, which passed 25 of 25 in `tclsh tests/all.tcl -file block_sta.test` started Sun Dec 20 22:59:06 UTC 2026. They shift the setup or hold tables of one corner in a copy of the Liberty to test the fast corner alone, just at and 1 ps past zero, and the worst corner in both orders (fast against typ for hold, fast against slow for setup).

## 5. Kit Stage against ngspice

block/stage.tcl takes the pterf_1 D pin with the least hold slack over all corners among those that are the only load of a one-input kit cell, and simulates that cell in ngspice at each corner. In run C the stage is hold54 (sg13g2_dlygate4sd3_1), A to X, into misr_7/D, with a hold slack of -0.371 ns. The ngspice deck uses the kit's netlist from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice, a straight input ramp whose 20 to 80% time is OpenSTA's slew at A, the extracted pterf_1 as the D load, and the net's total capacitance from the SPEF (0.53 fF) as a lumped wire. OpenSTA's load on X is 2.09 fF. Each figure must agree within 20%, which a factor of 2 exceeds.

The comparison from block/stage.tcl in run C is listed below. Times are in ns.

| Corner | Figure | OpenSTA | ngspice | Ratio | Verdict |
|---|---|---|---|---|---|
| slow | input slew at A, 20 to 80% | 0.0275 | as OpenSTA | | |
| slow | delay A to X | 0.5805 | 0.5590 | 0.963 | agrees |
| slow | slew at X, 20 to 80% | 0.0551 | 0.0531 | 0.964 | agrees |
| slow | slew at D, 10 to 90% | 0.0734 | 0.0764 | 1.041 | agrees |
| typ | input slew at A, 20 to 80% | 0.0161 | as OpenSTA | | |
| typ | delay A to X | 0.3613 | 0.3489 | 0.965 | agrees |
| typ | slew at X, 20 to 80% | 0.0344 | 0.0335 | 0.974 | agrees |
| typ | slew at D, 10 to 90% | 0.0459 | 0.0483 | 1.053 | agrees |
| fast | input slew at A, 20 to 80% | 0.0109 | as OpenSTA | | |
| fast | delay A to X | 0.2427 | 0.2341 | 0.965 | agrees |
| fast | slew at X, 20 to 80% | 0.0239 | 0.0236 | 0.988 | agrees |
| fast | slew at D, 10 to 90% | 0.0319 | 0.0343 | 1.078 | agrees |

OpenSTA converts the kit's 20 to 80% slew at X into the 10 to 90% slew that the pterf_1 hold table reads at D by the factor 0.8 / 0.6, as for a straight ramp. The simulated 10 to 90% time is 4 to 8% longer than that conversion gives, as the real edge is not a straight ramp. No figure misses. The hold time of 1.227 ns on the worst path at fast was also read by hand from the fall_constraint table of lib/vires_fast_1p32V_m40C.lib at a D slew of 0.0319 ns and a PC slew of 0.886 ns (1.2273 ns), and it agrees with OpenSTA.

## 6. Sign-off

This section was not run again for the three-corner block. Its figures belong to the earlier two-corner block.

signoff's routed check was run as `signoff run signoff/vires.toml --only routed -v` on temporary copies of the configuration and of signoff/pending. The copy of the configuration has a [routed] entry naming build/block/6_final.odb and build/block/6_final.gds. The results are listed below.

| Item | Result |
|---|---|
| uses/pterf_1 | pass, as now drawn |
| lvs | pass, 782 devices match |
| drc/KLayout | pass, no violation |
| nterf_1, pterfr_1, pterf_2, pterf_and2_1 | error, no layout yet (build/gds/CELL.gds missing) |
| pc_clamp, pc_pad, pc_railbreak, pc_corner, pc_filler_1, _5, _10 | error, no layout yet |
| routed_instances | 269 |

The kit's own deck was also run on build/block/6_final.gds, as run_drc.py from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc with its extra rules and without density. It finds no violation (41 s with --mp=6). Its density check alone fails, as listed in section 7.

With a pending row for each cell that is not drawn yet, the check is OPEN and the run ends SIGNOFF PARTIAL (because of --only). signoff notes that the block's timing, antennas and density are not checked there. The passing DRC and LVS cover the block's part of finding R1 in VIRES Architecture: Design Review, section 2. The block's part of R2, a hold slack that is not negative, is not met at typ and fast (section 4).

## 7. Open Items

The following points are not resolved by this block.

| Item | State |
|---|---|
| Other row cells | The block holds pterf_1 only. The routed check asks every drawn row cell to be in the block. nterf_1, pterfr_1, pterf_2 and pterf_and2_1 must join it as they are drawn. |
| Hold at fast and typ | Not met. Worst hold slack -0.767 ns at fast and -0.375 ns at typ (run C), with 26 hold buffers. Delay cells cannot meet hold at ff and setup at ss together (section 4). pTERF and nTERF alternation is the remedy. |
| Fast Liberty | lib/vires_fast_1p32V_m40C.lib is provisional. Sections 4 and 5 must be run again when it is characterised again. |
| Sign-off | The routed check of section 6 was not repeated on the three-corner block. |
| Decap cells | A trial run with sg13g2_decap_8 and sg13g2_decap_4 among the fill cells, including in the PC rows next to pterf_1, passed the routed check's DRC and the kit's run_drc.py without density. The M1.b failure of decap cells was not reproduced in this block. FILL_CELLS keeps fill cells only. |
| PC skew | Only the hand estimate of section 2. The straps are not extracted. |
| Density | The flow runs without metal fill. The kit's density check fails on GFil.g, AFil.g, M1.j to M5.j, TM1.c and TM2.c (Metal1 10.5%, Metal2 to Metal5 1.0 to 2.3% against a 35% minimum, TopMetal1 24.1% and TopMetal2 23.3% against 25%), on the earlier two-corner block. |
