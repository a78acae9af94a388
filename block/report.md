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
| fast | sg13g2_stdcell_fast_1p32V_m40C.lib | lib/vires_fast_1p32V_m40C.lib |

The three VIRES Liberty files describe pterf_1 with its sense pull-downs at 0.15 um and were committed with that change. The characteriser wrote them again into build/lib at the start of the make check that holds runs B to D, and cmp finds those copies identical to the committed files. The figures in sections 4 and 5 are printed by `make block` followed by `make block-check` and change with them, apart from those marked as run E, which come from the same files.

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

The runs behind this report are listed below. Runs B, C and D are steps of one `make check`.

| Run | Command | Started (date -u) | Wall time | Flow's own steps |
|---|---|---|---|---|
| A | make block | Sun Dec 20 23:48:57 UTC 2026 | 100 s | 47 s |
| B | tclsh tests/all.tcl, the test step of make check | Sun Dec 20 23:54:38 UTC 2026 | 300 s | |
| C | make block-check, on run A | Sun Dec 20 23:59:38 UTC 2026 | 11 s | |
| D | signoff run signoff/vires.toml, the whole run | Mon Dec 21 00:00:10 UTC 2026 | 1357 s | |
| E | block/figures.tcl on 4_1_cts.odb and 5_1_grt.odb, OpenSTA sessions on block/load.tcl, on run A | Mon Dec 21 00:25:49 UTC 2026 | | |
| earlier | make block, slow and typ only, NUM_CORES = 6 | before the commit that added the block, not recorded | 81 s | 29 s |

Run A used six threads (ORD-0030 in build/log/block.txt). Its "step block" line was not kept, so its start is the time of the flow's first file, build/block/flow/results/ihp-sg13g2/lfsr_selftest/base/clock_period.txt, and its wall time runs to the copy of build/block/6_final.odb (Sun Dec 20 23:50:37 UTC 2026). The flow's own steps are the elapsed table at the end of build/log/block.txt, in which CTS with hold repair, global routing with repair and detailed routing took 13, 8 and 12 s. The wall times of runs B, C and D are their "step" lines in the console output of make check, and their starts are counted back from file times. Run C wrote its first ngspice deck (build/block/stage/slow/deck.sp) at 23:59:39, about a second after it began, and run B ended as run C began. Run D ended when it wrote build/signoff/vires/report.json (Mon Dec 21 00:22:47 UTC 2026).

## 4. Results

The size and cell figures of the routed block are listed below. They come from block/figures.tcl on build/block/6_final.odb in run C, beside the figures of the earlier two-corner block, which had the earlier pterf_1.

| Figure | Run C | Two corners (earlier) |
|---|---|---|
| Die | 94.08 x 94.50 um | 94.08 x 94.50 um |
| Core | 57.60 x 56.70 um, 15 rows | 57.60 x 56.70 um, 15 rows |
| Cells without fill | 91 | 94 |
| Flip-flops (pterf_1) | 16 | 16 |
| Hold buffers | 28 (26 sg13g2_dlygate4sd3_1, 2 sg13g2_buf_1) | 33 (31 sg13g2_dlygate4sd3_1, 2 sg13g2_buf_1) |
| Port buffers | 10 | 10 |
| Repair buffers (repair_design and setup repair) | 12 | 10 |
| Synthesised logic cells | 25 | 25 |
| Fill cells | 185 | 175 |
| Cell area with hold buffers | 1266.5 um2 | 1333.6 um2 |
| Cell area without hold buffers | 827.4 um2 | 812.9 um2 |
| Core utilisation | 38.8% | 40.8% |

The hold buffers add 53% to the cell area. The two sg13g2_buf_1 among them are delay cells that setup repair sized up.

Hold repair ran twice in run A, each time with the 0.05 ns margin, and found 16 endpoints with hold violations both times (RSZ-0046). After CTS it found no setup violation, inserted 30 sg13g2_dlygate4sd3_1, raised the cell area by 60.8% and moved the worst hold slack that it reports from -0.896 ns at lfsr_5/D to -0.733 ns at lfsr_0/D, where it ended with RSZ-0064 (4_1_cts.log). After global routing, repair_design changed nothing. Setup repair then found 6 endpoints with setup violations, the worst at -0.269 ns on misr_0/D, removed 5 buffers, inserted 3 and sized 2 up, and ended at +0.083 ns. The 5 removed cells were hold buffers (hold38, hold40, hold48, hold51 and hold54), and the 2 resized cells were the hold buffers hold59 and hold63, now sg13g2_buf_1. The hold repair that follows added hold73, hold75 and hold77, although its table shows no buffer, and ended with RSZ-0064 at -0.692 ns (5_1_grt.log). The counts after each step come from block/figures.tcl with BLOCK_ODB set to 4_1_cts.odb (30 hold and 9 repair buffers) and 5_1_grt.odb (28 and 12) in run E, and the names from the instance lists of the two databases. Detailed routing and fill changed no count but that of the fill cells.

The worst slacks of the routed block are listed below. They come from block/sta.tcl in run C on build/block/6_final.v and 6_final.spef with block/constraint.sdc, with ideal PC of 0.886 ns transition and the kit and VIRES Liberty of each corner.

| Corner | Setup, run C | Hold, run C | Setup, earlier | Hold, earlier |
|---|---|---|---|---|
| slow_1p08V_125C | 0.239 ns | 0.290 ns | 0.269 ns | 0.850 ns |
| typ_1p20V_25C | 0.817 ns | -0.343 ns | 0.831 ns | 0.025 ns |
| fast_1p32V_m40C | 0.999 ns | -0.751 ns | not timed | not timed |

The worst setup path is lfsr_2 to misr_2 at slow, through three sg13g2_dlygate4sd3_1 (hold75, hold47 and hold62). The worst hold path is lfsr_7 to lfsr_0, at fast, where pterf_1 holds for 1.225 ns after the PC midpoint. Run E adds that lfsr_7 to lfsr_0 is also the worst hold path at slow and typ, that the worst setup path at typ and fast runs from the port seed_load to misr_7, and that the worst hold path passes place33 and three logic gates but no delay cell. Hold fails at typ and at fast. This is the measured price of the single-phase block. pterf_1 is transparent while PC is high, so each flip-flop to flip-flop path must be slower than that hold at ff and still meet setup at ss.

A hand calculation on the worst hold path shows that delay cells cannot open that window. The times are from `report_checks -from lfsr_7 -to lfsr_0/D` (min path at fast, max path at slow) in an OpenSTA session of run E that sourced block/load.tcl, and the delay ratio of the delay cell is from the stage comparison of section 5.

| Quantity | Value |
|---|---|
| Hold of lfsr_0 at fast | 1.2247 ns |
| Clock to Q of lfsr_7 at fast, Q falling | 0.2512 ns |
| Delay needed after Q at fast | 0.9735 ns |
| sg13g2_dlygate4sd3_1 delay, slow over fast | 0.5873 / 0.2453 = 2.394 |
| The same delay at slow | 2.331 ns |
| Setup required time of lfsr_0 at slow | 3.0635 ns |
| Clock to Q of lfsr_7 at slow, Q rising | 0.8398 ns |
| Delay allowed after Q at slow | 2.2237 ns |

Even a path from lfsr_7 to lfsr_0 made of delay cells alone, with equal min and max paths, would miss setup at slow by 0.107 ns before the 0.05 ns hold margin is added. The routed path is 0.751 ns short of hold at fast. That much delay in delay cells becomes 1.797 ns at slow, while OpenSTA reports 1.461 ns of setup slack from lfsr_7 to lfsr_0 at slow. On the path from misr_2 to misr_3, which holds two delay cells and three logic gates, the delay after Q grows 2.57 times from the min path at fast (0.605 ns) to the max path at slow (1.551 ns), which is more than for the delay cell alone. The remedy is the alternation of pTERF and nTERF stages (VIRES Energy-Recovering Cell Library and Test Die: Architecture, section 3.1), which needs nterf_1 in the block.

block/sta.tcl prints the worst slack of each check at each corner, then the worst over all corners with its corner and path. On a tie the corner listed first (slow, typ, fast) is named. A negative slack is a miss. A miss that signoff/pending lists under the key block:sta:CHECK_CORNER, such as block:sta:hold_fast, is printed as a listed miss with the reason of its row. When every miss is listed, the script prints "sta: OPEN, every miss listed" and exits 0. It exits non-zero on a miss that is not listed, after printing that path, and on a listed row whose slack is met, so that a row is removed once its check is met. It also exits non-zero on a row for a corner that is not timed, on a missing pending file, on any input that cannot be read or linked, including a missing or unreadable fast Liberty, on a driver without parasitics other than PC and unconnected outputs, and on any check_setup warning. BLOCK_LIBERTY names another folder of VIRES Liberty files and BLOCK_PENDING another pending file. In run C both misses were listed (block:sta:hold_typ and block:sta:hold_fast), so block/sta.tcl printed OPEN and make block-check exited 0.

The tests of block/sta.tcl are tests/block_sta.test, which passed 31 of 31 in run B. They shift the setup or hold tables of one corner in a copy of the Liberty to test the fast corner alone, just at and 1 ps past zero, and the worst corner in both orders (fast against typ for hold, fast against slow for setup). Their own pending files test a listed hold miss at fast, a row for typ that does not cover a miss at fast, a hold row that does not cover a setup miss, a listed row whose slack is met, a row for a corner that is not timed, and a missing pending file.

## 5. Kit Stage against ngspice

block/stage.tcl takes the pterf_1 D pin with the least hold slack over all corners among those that are the only load of a one-input kit cell, and simulates that cell in ngspice at each corner. In run C the stage is hold50 (sg13g2_dlygate4sd3_1), A to X, into misr_7/D, with a hold slack of -0.360 ns. The ngspice deck uses the kit's netlist from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice, a straight input ramp whose 20 to 80% time is OpenSTA's slew at A, the extracted pterf_1 as the D load, and the net's total capacitance from the SPEF (1.18 fF) as a lumped wire. OpenSTA's load on X is 2.73 fF, the wire included. Each figure must agree within 20%, which a factor of 2 exceeds.

The comparison from block/stage.tcl in run C is listed below. Times are in ns.

| Corner | Figure | OpenSTA | ngspice | Ratio | Verdict |
|---|---|---|---|---|---|
| slow | input slew at A, 20 to 80% | 0.0333 | as OpenSTA | | |
| slow | delay A to X | 0.5873 | 0.5670 | 0.966 | agrees |
| slow | slew at X, 20 to 80% | 0.0580 | 0.0569 | 0.982 | agrees |
| slow | slew at D, 10 to 90% | 0.0773 | 0.0820 | 1.060 | agrees |
| typ | input slew at A, 20 to 80% | 0.0196 | as OpenSTA | | |
| typ | delay A to X | 0.3655 | 0.3538 | 0.968 | agrees |
| typ | slew at X, 20 to 80% | 0.0362 | 0.0359 | 0.991 | agrees |
| typ | slew at D, 10 to 90% | 0.0483 | 0.0518 | 1.073 | agrees |
| fast | input slew at A, 20 to 80% | 0.0132 | as OpenSTA | | |
| fast | delay A to X | 0.2453 | 0.2373 | 0.967 | agrees |
| fast | slew at X, 20 to 80% | 0.0251 | 0.0253 | 1.005 | agrees |
| fast | slew at D, 10 to 90% | 0.0335 | 0.0368 | 1.098 | agrees |

OpenSTA converts the kit's 20 to 80% slew at X into the 10 to 90% slew that the pterf_1 hold table reads at D by the factor 0.8 / 0.6, as for a straight ramp. The simulated 10 to 90% time is 6 to 10% longer than that conversion gives, as the real edge is not a straight ramp. No figure misses.

The hold time of lfsr_0 on the worst path at fast was also read by hand from the fall_constraint table of lib/vires_fast_1p32V_m40C.lib. The PC slew of 0.886 ns is a table point, and the D slew of 0.0308 ns (run E) lies between the table points 0.02 and 0.20 ns, whose holds are 1.22763 and 1.17913 ns. Linear interpolation gives 1.2247 ns, the hold time that OpenSTA reports.

## 6. Sign-off

The routed check below is from run D, which is signoff's whole run of signoff/vires.toml and not an --only run. It wrote build/signoff/vires/report.json at Mon Dec 21 00:22:47 UTC 2026. The configuration's [routed] entry names build/block/6_final.odb and build/block/6_final.gds, and the SHA-256 sums that report.json records for them match the files of run A.

The items of the check routed in report.json are listed below.

| Item | Result |
|---|---|
| uses/pterf_1 | pass, as now drawn |
| lvs | pass, 750 devices match |
| drc/KLayout | pass, no violation |
| nterf_1, pterfr_1, pterf_2, pterf_and2_1 | error, no layout yet (build/gds/CELL.gds missing) |
| pc_clamp, pc_pad, pc_railbreak, pc_corner, pc_filler_1, _5, _10 | error, no layout yet |
| routed_instances | 276, the 91 cells and 185 fill cells of section 4 |

Each error has a row in signoff/pending, so the check is OPEN. It took 39.4 s. signoff notes that the block's timing, antennas and density are not checked there. The passing DRC and LVS cover the block's part of finding R1 in VIRES Architecture: Design Review, section 2. The block's part of R2, a hold slack that is not negative, is not met at typ and fast (section 4).

The whole run ended SIGNOFF FAIL. Its one failed check is faults, whose planted pull-down swap in pterf_1 did not apply to cells/pterf_1/pterf_1.spice (build/signoff/vires/faults/pterf_1_pull_down_swap/patch.log). Twelve checks are OPEN on cells that are not drawn yet and on listed misses. None of these concerns the block.

The kit's own deck, run_drc.py from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc with its extra rules and without density, was run only on the earlier two-corner block. It found no violation there (41 s with --mp=6). It was not run on this block.

## 7. Open Items

The following points are not resolved by this block.

| Item | State |
|---|---|
| Other row cells | The block holds pterf_1 only. The routed check asks every drawn row cell to be in the block. nterf_1, pterfr_1, pterf_2 and pterf_and2_1 must join it as they are drawn. |
| Hold at typ and fast | Not met. Worst hold slack -0.751 ns at fast and -0.343 ns at typ (run C), with 28 hold buffers. Listed in signoff/pending as block:sta:hold_fast and block:sta:hold_typ. Delay cells cannot meet hold at ff and setup at ss together (section 4). The remedy is the two-phase block, in which nterf_1 stages alternate with pterf_1. Both rows must go once hold is met, since block/sta.tcl then fails on them. |
| Decap cells | A trial run on an earlier build of the block, before the pterf_1 resize, with sg13g2_decap_8 and sg13g2_decap_4 among the fill cells, including in the PC rows next to pterf_1, passed the routed check's DRC and the kit's run_drc.py without density. The M1.b failure of decap cells was not reproduced there. It was not repeated on this block. FILL_CELLS keeps fill cells only. |
| PC skew | Only the hand estimate of section 2. The straps are not extracted. |
| Density | The flow runs without metal fill. The kit's density check was run on the earlier two-corner block only, not on the block of run A. There it failed on GFil.g, AFil.g, M1.j to M5.j, TM1.c and TM2.c (Metal1 10.5%, Metal2 to Metal5 1.0 to 2.3% against a 35% minimum, TopMetal1 24.1% and TopMetal2 23.3% against 25%). Listed in signoff/pending as die:lfsr_block_density. |
