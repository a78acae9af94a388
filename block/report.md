# LFSR Self-Test Block: Routed Results

## 1. Design

The block lfsr_selftest is an 8-bit pattern generator and an 8-bit signature register in two phases of the power-clock PC. Each bit is a pterf_1, which captures on the rising PC edge, followed by an nterf_1, which captures on the falling edge. The pattern generator is a Fibonacci LFSR on x^8 + x^6 + x^5 + x^4 + 1, which steps through all 255 nonzero states. While seed_load is high, it shifts in seed_in in place of its feedback. The signature register is a MISR on the same polynomial that folds the LFSR state in every cycle and is held at zero while seed_load is high. The flip-flops are instantiated by name in block/rtl/lfsr_selftest.v, and the logic around them is synthesised onto sg13g2_stdcell. PC is the only clock.

A pterf_1 is transparent while PC is high and an nterf_1 while PC is low. The logic into every pterf_1 therefore reads only nterf_1 outputs and the seed ports, which move while PC is low, and the logic into every nterf_1 reads only pterf_1 outputs. Every path from one flip-flop to the next starts on the PC edge opposite to the one that captures it, so its hold margin is about half a period and is timed by PC itself.

The flip-flops are listed below.

| Instances | Cell | D is driven by | Q feeds |
|---|---|---|---|
| lfsr_0 to lfsr_7 | pterf_1 | next-state logic on lfsr_hold_* and seed_in, seed_load | lfsr_hold_0 to lfsr_hold_7 |
| lfsr_hold_0 to lfsr_hold_7 | nterf_1 | lfsr_0 to lfsr_7, one each | LFSR and MISR next-state logic |
| misr_0 to misr_7 | pterf_1 | next-state logic on misr_hold_*, misr_feedback_hold, lfsr_hold_* and seed_load | misr_hold_0 to misr_hold_6, the feedback sum, signature[7:0] |
| misr_hold_0 to misr_hold_6 | nterf_1 | misr_0 to misr_6, one each | MISR next-state logic |
| misr_feedback_hold | nterf_1 | the feedback sum misr_7 ^ misr_5 ^ misr_4 ^ misr_3 | misr_0 next-state logic |

The MISR's bit 7 feeds only the feedback sum, so its nTERF stage holds that sum instead of the bit. The sum is formed from the pterf_1 outputs in the half period after PC rises, where the paths into nterf_1 have room, and misr_0 then needs a single exclusive-or. With a plain copy of bit 7 the whole five-input sum had to fit in the half period before PC rises, and trial run T of section 3 missed setup at ss there by 4 ps. The function is the same.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| PC | input | power-clock, 333 MHz sine, TopMetal1 pin on the PC stripe |
| seed_load | input | high: shift seed_in into the LFSR and clear the signature |
| seed_in | input | serial seed, most significant bit first |
| signature[7:0] | output | MISR state, from the pterf_1 outputs misr_0 to misr_7 |
| VDD, VSS | supply | TopMetal1 and TopMetal2 ring pins made by the platform's PDN script |

The tester moves seed_load and seed_in at the falling PC midpoint, while every pterf_1 is opaque. The SDC states this as an input delay of zero from the falling edge of PC. signature[7:0] is taken from the pterf_1 stage, which holds the new signature half a period before its nTERF copy does. Its paths start on the rising edge as in the single-phase block, so the output delay of the SDC is unchanged. An nterf_1 output would start half a period later, which the least setup slack on these outputs at ss, 1.156 ns from misr_1 to signature[1] in an OpenSTA session on block/load.tcl after run C, does not cover. Note that an all-zero seed locks the LFSR at zero.

## 2. Physical Design

The flip-flops sit in four PC rows, placed FIRM with the row's orientation before global placement (block/floorplan.tcl). Each row holds four pterf_1 and nterf_1 pairs, each pterf_1 beside the nterf_1 that it feeds. A band of 108 sites is centred in its 120-site row, and placement blockages cover the 6 free sites at each end during placement. They are lifted before filler insertion (block/fill.tcl). The PC rows then hold flip-flops and sg13g2_fill cells alone. block/filled.tcl stops the flow if a PC row has an empty site or any other cell, and block/floorplan.tcl stops it if a flip-flop is in no band. The PC network is drawn by block/pdn.tcl after the platform's PDN, with one Metal2 strap for each row that holds a VIRES flip-flop.

The PC rows are listed below, in block coordinates.

| Row | y | Orientation | Flip-flops |
|---|---|---|---|
| ROW_2 | 26.46 um | N | lfsr_0 to lfsr_3 with lfsr_hold_0 to lfsr_hold_3 |
| ROW_5 | 37.80 um | FS | lfsr_4 to lfsr_7 with lfsr_hold_4 to lfsr_hold_7 |
| ROW_9 | 52.92 um | FS | misr_0 to misr_3 with misr_hold_0 to misr_hold_3 |
| ROW_12 | 64.26 um | N | misr_4 to misr_7 with misr_hold_4 to misr_hold_6 and misr_feedback_hold |

The geometry of the PC network is given below.

| Item | Value |
|---|---|
| Metal2 straps | full row width, 0.30 um wide, centred at y = 28.35, 39.69, 54.81 and 66.15 um (row y + 1.89 um) |
| TopMetal1 stripe | one, 1.64 um wide, centred at x = 43.24 um, over the full core height |
| Nearest supply stripe | VSS at x = 30.74 to 32.94 um, 9.48 um from the PC stripe |
| Via stack at each crossing | 2 x Via2_XX, 2 x Via3_XX, 2 x Via4_XX, 1 x TopVia1EWNS |
| Metal3 and Metal4 pads | 1.00 x 0.30 um (0.30 um2, above the 0.144 um2 minimum) |
| Metal5 pad | 1.00 x 0.62 um |
| PC pin | TopMetal1, the stripe itself |

The geometry was read from build/block/6_final.def of run A. The stripe pitch is 50 um and the first stripe is placed half a pitch into the core, which gives this 57.6 um wide core one stripe. PC is a special net. Detailed routing leaves it alone, the clock tree step finds no clock net and write_def keeps the pins on net PC. By a hand estimate from the kit's Metal2 sheet resistance (0.103 ohm per square), the strap from the stripe to the farthest PC pin (29.7 um) has about 10 ohm. It carries two pairs and part of a third, 11 to 14 fF of PC pin capacitance by the typical Liberty (2.44 fF for pterf_1, 3.16 fF for nterf_1), which puts the PC skew along a row below 0.15 ps before the strap's own capacitance is added. STA treats PC as ideal.

## 3. Flow

OpenROAD flow scripts run the ihp-sg13g2 platform from block/config.mk with work folders under build/block/flow. The kit's LEF, Liberty and GDS are taken from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell (release 0.1.4) instead of the platform's older copies. VIRES adds lef/pterf_1.lef, lef/nterf_1.lef, build/gds/pterf_1.gds, build/gds/nterf_1.gds and one Liberty per corner that holds both cells. The flow times the block at three corners, named by CORNERS and read from SLOW_LIB_FILES, TYP_LIB_FILES and FAST_LIB_FILES. The logs of run A show every step that times the design reading the kit and VIRES Liberty of the fast corner, and repair_timing works on all three corners, so that setup is repaired at slow and hold at fast. The final report of the flow (6_finish.rpt) names its worst hold path at fast and its worst setup path at slow. The final odb, DEF, GDS, Verilog, SPEF and SDC are copied to build/block/6_final.*.

The corners and their Liberty files are listed below.

| Corner | Kit Liberty | VIRES Liberty |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C.lib | lib/vires_slow_1p08V_125C.lib |
| typ | sg13g2_stdcell_typ_1p20V_25C.lib | lib/vires_typ_1p20V_25C.lib |
| fast | sg13g2_stdcell_fast_1p32V_m40C.lib | lib/vires_fast_1p32V_m40C.lib |

The settings that differ from the platform are listed below.

| Setting | Value | Reason |
|---|---|---|
| DIE_AREA, CORE_AREA | 94.08 x 94.50 um, core 57.60 x 56.70 um | the platform's TopMetal2 stripes need a core at least 53.6 um high |
| PLACE_DENSITY | 0.55 | platform default 0.65 |
| HOLD_SLACK_MARGIN | 0.05 ns | hold slack after extraction stays at or above zero |
| OR_SEED | 7 | fixed seed of the detailed router |
| FILL_CELLS | sg13g2_fill_8, _4, _2, _1 | no decap cells |
| PC input transition | 0.886 x 0.6 / 0.8 = 0.6645 ns | see the note below |

The flow sets a propagated clock after CTS. OpenSTA reads a port's input transition in the kit's 20 to 80% thresholds and scales it by 0.8 / 0.6 at the PC pins of the VIRES cells, whose Liberty uses 10 to 90%. The SDC therefore gives the port 0.6645 ns, and the pins see 0.886 ns with the ideal and with the propagated clock. The kit's three Liberty files use the same 20 to 80% thresholds, so the conversion holds at every corner.

The runs behind this report are listed below. Runs A to E were made on commit c097663, which holds every block file that this report describes.

| Run | Command | Started (date -u) | Wall time |
|---|---|---|---|
| A | make block (NUM_CORES = 6) | Mon Dec 21 09:10:43 UTC 2026 | 99 s, of which 46 s in the flow's own steps |
| B | tclsh tests/all.tcl -file 'block_*.test' | Mon Dec 21 09:13:33 UTC 2026 | 42 s |
| C | make block-check, on run A | Mon Dec 21 09:12:22 UTC 2026 | 11 s |
| D | block/sta.tcl on run A, BLOCK_PENDING naming a copy of signoff/pending without its block:sta rows | Mon Dec 21 09:13:14 UTC 2026 | |
| E | the kit's run_drc.py on build/block/6_final.gds, --mp=2 --no_density | Mon Dec 21 09:14:54 UTC 2026 | 159 s |
| T | make block on the plain-copy structure, before commit c097663 | Mon Dec 21 08:52:19 UTC 2026 | 94 s |

The single-phase figures beside them come from the routed block of commit db6ff39, which held 16 pterf_1 and no nterf_1. They were made by its make block (Sun Dec 20 23:48:57 UTC 2026) and the make block-check on it (Sun Dec 20 23:59:38 UTC 2026), here called runs SA and SC. The wall times are the "step" lines that make printed, and run A used six threads (ORD-0030 in build/log/block.txt). Run T differed from run A only in the MISR's bit 7, whose nTERF stage held a copy of the bit (section 1).

## 4. Results

The size and cell figures of the routed block are listed below. They come from block/figures.tcl on build/block/6_final.odb in run C, beside those of the single-phase block in run SC.

| Figure | Two-phase, run C | Single-phase, run SC |
|---|---|---|
| Die | 94.08 x 94.50 um | 94.08 x 94.50 um |
| Core | 57.60 x 56.70 um, 15 rows | 57.60 x 56.70 um, 15 rows |
| PC rows | 4 | 2 |
| Cells without fill | 85 | 91 |
| Flip-flops | 32 (16 pterf_1, 16 nterf_1) | 16 (pterf_1) |
| Hold buffers | 0 | 28 (26 sg13g2_dlygate4sd3_1, 2 sg13g2_buf_1) |
| Port buffers | 10 | 10 |
| Repair buffers (repair_design and setup repair) | 19 | 12 |
| Synthesised logic cells | 24 | 25 |
| Fill cells | 193 | 185 |
| Cell area with hold buffers | 1281.0 um2 | 1266.5 um2 |
| Cell area without hold buffers | 1281.0 um2 | 827.4 um2 |
| Core utilisation | 39.2% | 38.8% |

The two-phase block has no hold buffer. The 16 nterf_1 (25.40 um2 each by the Liberty) add 406.4 um2 of flip-flop area, which is about what the 28 hold buffers of the single-phase block took (439.1 um2), so the cell area is 1.1% larger. Unlike the hold buffers, the nTERF stages meet hold at every corner.

Hold repair ran twice in run A with the 0.05 ns margin and found no hold violation either time (RSZ-0033 in 4_1_cts.log and 5_1_grt.log). Of the 19 repair buffers, 16 (place*) were added by repair_design during timing-driven placement, which found 5 capacitance violations and 1 fanout violation. The VIRES Liberty allows 15 fF on a flip-flop output at slow. The other 3 (rebuffer*) were added by setup repair after global routing, which started from -0.118 ns at misr_feedback_hold/D and ended at -0.067 ns at lfsr_0/D with RSZ-0062 on estimated parasitics. After detailed routing and extraction the same path has +0.094 ns (below).

The worst slacks of the routed block are listed below. They come from block/sta.tcl in run C on build/block/6_final.v and 6_final.spef with block/constraint.sdc, with ideal PC of 0.886 ns transition and the kit and VIRES Liberty of each corner.

| Corner | Setup, run C | Hold, run C | Setup, run SC | Hold, run SC |
|---|---|---|---|---|
| slow_1p08V_125C | 0.094 ns | 0.959 ns | 0.239 ns | 0.290 ns |
| typ_1p20V_25C | 0.580 ns | 0.597 ns | 0.817 ns | -0.343 ns |
| fast_1p32V_m40C | 0.829 ns | 0.376 ns | 0.999 ns | -0.751 ns |

The worst setup path at every corner runs from lfsr_hold_5 to lfsr_0 through the LFSR feedback. The worst hold path at every corner runs from the port seed_in to lfsr_0. In run SC the worst hold path was lfsr_7 to lfsr_0, at fast, and the worst setup path lfsr_2 to misr_2, at slow. block/sta.tcl also prints the worst slack into each cell, which separates the two kinds of flip-flop to flip-flop path.

The worst slack into each cell in run C is listed below. Paths into pterf_1 start at nterf_1 or at the seed ports, and paths into nterf_1 start at pterf_1.

| Into | Corner | Setup | Worst setup path | Hold | Worst hold path |
|---|---|---|---|---|---|
| pterf_1 | slow | 0.094 ns | lfsr_hold_5 to lfsr_0 | 0.959 ns | seed_in to lfsr_0 |
| pterf_1 | typ | 0.580 ns | lfsr_hold_5 to lfsr_0 | 0.597 ns | seed_in to lfsr_0 |
| pterf_1 | fast | 0.829 ns | lfsr_hold_5 to lfsr_0 | 0.376 ns | seed_in to lfsr_0 |
| nterf_1 | slow | 0.165 ns | misr_3 to misr_feedback_hold | 1.211 ns | lfsr_3 to lfsr_hold_3 |
| nterf_1 | typ | 0.638 ns | misr_3 to misr_feedback_hold | 0.840 ns | lfsr_3 to lfsr_hold_3 |
| nterf_1 | fast | 0.903 ns | misr_3 to misr_feedback_hold | 0.569 ns | lfsr_3 to lfsr_hold_3 |

Among the paths from one flip-flop to the next, the least hold slack at fast is 0.569 ns into nterf_1 and 0.640 ns into pterf_1 (lfsr_hold_5 to lfsr_6, from the same OpenSTA session). The seed ports have less, because they are given no delay after the falling edge. Setup at ss is the tighter limit now. The worst path, lfsr_hold_5 to lfsr_0, spends 0.754 ns in the clock to Q of nterf_1 and 0.734 ns in a buffer, two exclusive-nor gates and an o21ai gate within the half period of 1.5 ns, against a setup time of 0.082 ns. In run T, with the whole MISR feedback sum in that half period, misr_hold_3 to misr_0 missed setup at slow by 0.004 ns, and hold repair added no buffer there either.

A hand calculation on the worst hold path of each kind at fast is given below. The times are from `report_checks -path_delay min` in an OpenSTA session on block/load.tcl after run C, and the hold and clock to Q times were interpolated by hand from lib/vires_fast_1p32V_m40C.lib. PC has a slew of 0.886 ns, which is a table point.

| Quantity | lfsr_3 to lfsr_hold_3 | seed_in to lfsr_0 |
|---|---|---|
| Launch | rising edge, t = 3.0 ns | falling edge, t = 1.5 ns |
| Hold edge of the capturing cell | falling edge, t = 1.5 ns | rising edge, t = 0 |
| Clock to Q of lfsr_3, Q falling, load 1.8 fF | 0.2234 + 0.2 x (0.2623 - 0.2234) = 0.2312 ns (OpenSTA 0.2315 ns) | |
| Data arrival | 3.2317 ns | 1.6006 ns |
| D slew | 0.0986 ns | 0.0329 ns |
| Hold time, D falling, between the table points 0.02 and 0.20 ns | 1.18388 and 1.13538 ns give 1.1627 ns (nterf_1) | 1.22763 and 1.17913 ns give 1.2242 ns (pterf_1) |
| Hold time reported by OpenSTA | 1.1627 ns | 1.2242 ns |
| Slack by hand | 3.2317 - 1.5 - 1.1627 = 0.569 ns | 1.6006 - 0 - 1.2242 = 0.376 ns |
| Slack reported by block/sta.tcl | 0.568944 ns | 0.376483 ns |

The hold margin of a flip-flop to flip-flop path is half a period plus the clock to Q time less the hold time, 1.5 + 0.23 - 1.16 = 0.57 ns at fast. VIRES Energy-Recovering Cell Library and Test Die: Architecture, section 3.1, puts this margin at about half a period. It is less, because the hold time of either cell at ff is itself most of a half period, but it is set by PC and the two cells alone and not by the delay of any cell in between.

## 5. Checks

block/sta.tcl prints the worst slack of each check at each corner, then the worst over all corners with its corner and path, then the worst slack into each VIRES cell at each corner with its paths. On a tie the corner listed first (slow, typ, fast) is named. A negative slack is a miss. It then checks the two-phase rule. Every input of a VIRES flip-flop other than PC is traced back to its timing startpoints, and the path from each startpoint must be launched on the PC edge opposite to the one that captures it. Slack alone does not show this, because a long enough path on the same edge also meets hold. In run C the rule held for 32 flip-flop inputs and 56 launch points. A startpoint without a timed path fails the check, and so does a path on one edge, which is printed.

A miss that signoff/pending lists under the key block:sta:CHECK_CORNER is printed as a listed miss with the reason of its row. When every miss is listed, the script prints "sta: OPEN, every miss listed" and exits 0. It exits non-zero on a miss that is not listed, after printing that path, and on a listed row whose slack is met, so that a row is removed once its check is met. It also exits non-zero on a row for a corner that is not timed, on a missing pending file, on any input that cannot be read or linked, including a missing or unreadable fast Liberty, on a driver without parasitics other than PC and unconnected outputs, and on any check_setup warning. BLOCK_LIBERTY names another folder of VIRES Liberty files and BLOCK_PENDING another pending file.

In run C, signoff/pending still listed block:sta:hold_fast and block:sta:hold_typ from the single-phase block. Both were met, so block/sta.tcl failed with "listed in signoff/pending but met: hold at fast, hold at typ", and make block-check exited non-zero for that alone. With a copy of signoff/pending that lacks these two rows, block/sta.tcl printed "sta: PASS" in run D. The two rows were then removed, and the block-check step of the CI run on commit cfdb2fc (a clean clone, 2026-12-21) printed the slacks of run C and "sta: PASS".

block/function.tcl simulates a netlist of the block in Icarus Verilog with the kit's Verilog models and the models of pterf_1 and nterf_1, and compares the signature with a reference model written in Tcl. The reference is the single-register design, one step per PC cycle, and its LFSR must run through 255 states from 0x01. The stimulus loads the seeds 0x01, 0xa5 and 0x80, each followed by 600, 300 and 40 free cycles, and toggles seed_in by a fixed generator while seed_load is low. The seed ports move just after the falling PC edge. Every cycle from the end of the first load is compared. In run C the routed netlist build/block/6_final.v matched the reference in all 957 compared cycles. The check fails on a missing netlist, kit model or simulator, on a netlist that does not compile and on any simulator line it does not expect.

The tests of these scripts passed 54 of 54 in run B. tests/block_sta.test holds 46. They shift the setup or hold tables of one corner in a copy of the Liberty to test the fast corner alone, just at and 1 ps past zero, and the worst corner in both orders (fast against typ for hold, fast against slow for setup). On a case of a pterf_1, an nterf_1 and a pterf_1 in a row, they move the nterf_1 hold at fast and the setup into pterf_1 from nterf_1 at slow to zero and 1 ps past it, and make each cell the worst in turn. A fast Liberty without nterf_1 fails, as does one without pterf_1. The two-phase rule fails on a seed port timed from the rising edge, which keeps every slack as it was, on a pterf_1 to pterf_1 path and on a port without input delay. Their own pending files test a listed hold miss at fast, a row for typ that does not cover a miss at fast, a hold row that does not cover a setup miss, a listed row whose slack is met, a row for a corner that is not timed, and a missing pending file. tests/block_function.test holds 8. The block's RTL passes, and two planted bugs applied to copies of it fail: an LFSR tap moved from bit 5 to bit 6, and misr_feedback_hold fed with bit 7 alone. Missing or broken inputs fail as listed above.

## 6. Kit Stage against ngspice

block/stage.tcl takes the flip-flop input with the least hold slack over all corners among those that are the only load of a one-input kit cell, and simulates that cell in ngspice at each corner. The load is the extracted netlist of the capturing cell, build/extracted/pterf_1.spice or build/extracted/nterf_1.spice, with its PC held at the level that keeps it opaque (0 V for a cell that captures on the rising edge, VDD for one that captures on the falling edge). In run C the stage is rebuffer34 (sg13g2_buf_1), A to X, into lfsr_4/D, with a hold slack of 0.742 ns. Its min path starts at lfsr_hold_3 on the falling PC edge and is captured on the rising edge. The ngspice deck uses the kit's netlist from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice, a straight input ramp whose 20 to 80% time is OpenSTA's slew at A, and the net's total capacitance from the SPEF (3.30 fF) as a lumped wire. OpenSTA's load on X is 4.85 fF, the wire included. Each figure must agree within 20%, which a factor of 2 exceeds.

The comparison from block/stage.tcl in run C is listed below. Times are in ns.

| Corner | Figure | OpenSTA | ngspice | Ratio | Verdict |
|---|---|---|---|---|---|
| slow | input slew at A, 20 to 80% | 0.0550 | as OpenSTA | | |
| slow | delay A to X | 0.1110 | 0.1022 | 0.921 | agrees |
| slow | slew at X, 20 to 80% | 0.0461 | 0.0431 | 0.934 | agrees |
| slow | slew at D, 10 to 90% | 0.0615 | 0.0650 | 1.057 | agrees |
| typ | input slew at A, 20 to 80% | 0.0370 | as OpenSTA | | |
| typ | delay A to X | 0.0687 | 0.0644 | 0.937 | agrees |
| typ | slew at X, 20 to 80% | 0.0297 | 0.0279 | 0.939 | agrees |
| typ | slew at D, 10 to 90% | 0.0396 | 0.0426 | 1.075 | agrees |
| fast | input slew at A, 20 to 80% | 0.0218 | as OpenSTA | | |
| fast | delay A to X | 0.0443 | 0.0427 | 0.963 | agrees |
| fast | slew at X, 20 to 80% | 0.0169 | 0.0162 | 0.957 | agrees |
| fast | slew at D, 10 to 90% | 0.0226 | 0.0237 | 1.050 | agrees |

OpenSTA converts the kit's 20 to 80% slew at X into the 10 to 90% slew that the VIRES hold tables read at D by the factor 0.8 / 0.6, as for a straight ramp. The simulated 10 to 90% time is 5 to 8% longer than that conversion gives, as the real edge is not a straight ramp. No figure misses. No input of an nterf_1 in this block is the only load of a one-input kit cell, so the stage into nterf_1 with its PC held at VDD was run only on the test case of section 5, where it agreed at every corner.

## 7. Sign-off

Signoff's routed check ran on this block in the CI run on commit cfdb2fc (`signoff run signoff/vires.toml` on a clean clone, which ended at 2026-12-21 10:09 UTC). It found pterf_1 and nterf_1 both in use (uses/pterf_1 and uses/nterf_1 passed), LVS matched 810 devices, and its KLayout DRC found no violation, with the FS rows ROW_5 and ROW_9 among them. The single-phase block had passed the same items with 750 devices in the run that ended Mon Dec 21 00:22:47 UTC 2026. The kit's own deck, run_drc.py from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc with its extra rules and without density, also found no violation on build/block/6_final.gds in run E.

## 8. Open Items

The following points are not resolved by this block.

| Item | State |
|---|---|
| Other row cells | The block holds pterf_1 and nterf_1. pterfr_1, pterf_2 and pterf_and2_1 must join it as they are drawn. |
| Setup at ss | 0.094 ns on the LFSR feedback into lfsr_0 (run C). The flow's setup repair reported -0.067 ns on estimated parasitics for the same path and could not repair it. |
| Seed port hold | 0.376 ns at ff, the least hold slack in the block, set by the input delay of zero after the falling edge. A tester that moves the seed ports earlier than the falling PC midpoint takes it from this margin. |
| Decap cells | A trial run on an earlier build of the block, before the pterf_1 resize, with sg13g2_decap_8 and sg13g2_decap_4 among the fill cells, passed the routed check's DRC and the kit's run_drc.py without density. It was not repeated on this block. FILL_CELLS keeps fill cells only. |
| PC skew | Only the hand estimate of section 2. The straps are not extracted. |
| Density | The flow runs without metal fill, and the kit's density check was not run on this block. On an earlier single-phase block it failed on GFil.g, AFil.g, M1.j to M5.j, TM1.c and TM2.c. Listed in signoff/pending as die:lfsr_block_density. |

## 9. Runs on the running-sine Liberty

Sections 1 to 8 describe runs on commit c097663. Since then misr_3 is a pterf_2 (signature[3], the pTERF output with the most loads), and the VIRES Liberty measures delays under a running sine and states a max_capacitance that holds at every PC transition of its index, down to 0.30 ns (984 MHz). At the slow corner that is 2 fF for pterf_1, 4 fF for nterf_1 and 3 fF for pterf_2, below the input of any kit buffer with its wire. repair_design crashed on it (signal 11 in global placement and again in 3_4_place_resized with timing-driven placement off, OpenROAD 26Q2), so block/config.mk now names CORNERS = typ fast: repair works at typ and fast, and block/sta.tcl still times the routed block at all three corners. The figures below come from make block started at 04:23 UTC on 2026-12-22 (57 s) and the make block-check in the make check that followed, on the working tree that became the commit of this section.

| Figure | Value |
|---|---|
| Flip-flops | 32 (15 pterf_1, 1 pterf_2, 16 nterf_1) |
| Hold buffers | 0 |
| Repair buffers | 13, from 13 capacitance and 1 fanout violation at typ and fast during timing-driven placement |
| Cell area | 1241.0 um2, core utilisation 38.0% |
| Setup, worst | 0.022 ns at slow, lfsr_hold_5 to lfsr_0; 0.535 ns at typ; 0.796 ns at fast |
| Hold, worst | 0.365 ns at fast, seed_load to misr_6; 0.588 ns at typ; 0.944 ns at slow |
| Max capacitance | met at typ and fast (6_finish.rpt); at slow 14 flip-flop outputs carry more than their max_capacitance (report_check_types in an OpenSTA session on block/load.tcl), listed in signoff/pending as block:max_capacitance:slow |
| Two-phase rule | 32 flip-flop inputs, 56 launch points, each on the other PC edge |
| Function | 957 cycles of signature match the reference after seeds 0x01, 0xa5, 0x80 |

No flip-flop input is now the only load of a one-input kit cell, so block/stage.tcl takes the one-input kit cell into a flip-flop input with the least hold slack whatever its other loads, and lumps those in ngspice as OpenSTA's load less the wire and the flip-flop input. It chose place36 (sg13g2_buf_1) into misr_hold_5/D (nterf_1), with two other loads of 6.03 to 6.11 fF beside 3.31 fF of wire; delay A to X and both slews agreed within 7% at every corner (ratios 0.935 to 1.034).
