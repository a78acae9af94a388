# VIRES

VIRES is a library of energy-recovering flip-flops for IHP SG13G2 at 1.2 V and
the shuttle die that measures them. The flip-flops (pTERF and nTERF) take their
timing and the energy of their sense nodes from one sinusoidal power-clock (PC),
which enters through the library's own pad. The die answers one question: does
the idle energy per cycle collapse next to sg13g2_dfrbp_1?

## 1. Cells

The library cells are listed below with their state. A drawn cell passes
signoff's drawn checks but not yet every other check. signoff/pending lists
every check that is still open, with its reason.

| Cell         | Kind  | Function                                   | State   |
|--------------|-------|--------------------------------------------|---------|
| pterf_1      | row   | D flip-flop, captures on rising PC         | built   |
| nterf_1      | row   | D flip-flop, captures on falling PC        | built   |
| pterfr_1     | row   | pterf_1 with synchronous reset RESET_B     | drawn   |
| pterf_2      | row   | pterf_1 with buffered outputs              | built   |
| pterf_and2_1 | row   | flip-flop on a dual-rail AND               | drawn   |
| pc_clamp     | block | PC clamp to VDD and VSS                    | built   |
| pc_pad       | pad   | PC pad in the sg13g2_io ring               | built   |
| pc_railbreak, pc_corner, pc_filler_1, _5, _10 | pad | PC ring cells | drawn |

Row cells are 3.78 um high on the 0.48 um CoreSite and abut sg13g2_stdcell. PC
runs on its own Metal2 track, 0.30 um wide and centred at y = 1.89 um, across
the full cell width. pc_pad is 80 x 180 um on sg13g2_ioSite and abuts the
sg13g2_io pads; it carries their ring rails and the PC ring rail, and the
die's pad script places its bond pad outside the cell, at the outer edge.

## 2. Use

Two commands are given on a fresh machine, from the project's root:

    make          # builds every view of every cell that exists
    make check    # runs the project's tests, then signoff run signoff/vires.toml

Sign-off is the installed command `signoff`, which this project needs and does
not ship. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

Each step of CI (build, test, block, block-check, constraint and signoff)
is timed by tools/step, and .ci/run ends with a table of the wall and CPU
time of every step and their totals. A test that fails and has a row
tests:FILE:TEST in signoff/pending is printed as a listed miss and does not
fail the run, and a listed test that passes fails it until its row is gone.

`make` also characterises every cell at the three corners of the
specification (typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C). `make
check` builds the routed LFSR self-test block and runs, in order, the tests,
the block's static timing at the three corners, a simulation of its
routed netlist against a reference model, the constraint re-simulation at
each corner and at 300 MHz, and signoff. A negative slack
of the block that signoff/pending lists as block:sta:CHECK_CORNER is printed
as a listed miss and does not stop the run. `make sizing` reruns the
sense-device sweeps of pterf_1 and nterf_1 and rewrites doc/sizing/CELL.txt,
which are committed. `make study` measures the energy and area per stored
bit of the two-phase and delay-cell chain slices against sg13g2_dfrbp_1 and
rewrites doc/study/hold_remedies.txt, which is committed. `make doc` writes
doc/datasheet.rst from the Liberty files and the benches of the last signoff
run, and a plot of energy per cycle against PC frequency into
build/doc/.

The tools below are used: Magic, KLayout, ngspice, tclsh with tcllib, GNU
make, Icarus Verilog, OpenROAD with OpenSTA and Yosys, the OpenROAD flow scripts named by
FLOW_HOME, and `signoff`. PDK_ROOT must name the folder that holds
ihp-sg13g2; the Makefile sets PDK=ihp-sg13g2 itself.

## 3. Layout

| Path                          | Content                                       |
|-------------------------------|-----------------------------------------------|
| cells/NAME/NAME.spice         | schematic, written apart from the layout      |
| cells/NAME/NAME.tcl           | Magic script that places the layout           |
| cells/NAME/NAME.mag           | layout written by that script (generated)     |
| cells/NAME/NAME.v             | functional Verilog model                      |
| lef/NAME.lef                  | abstract written by Magic (generated)         |
| lib/vires_CORNER.lib          | Liberty from char/char.tcl (generated)        |
| verilog/vires.v               | models with delays from Liberty (generated)   |
| layout/                       | Magic helpers shared by the cells             |
| char/                         | characteriser, Liberty and Verilog writers    |
| bench/                        | energy, RC, chain, reset, DC and full-sine delay benches, sizing |
| block/                        | LFSR self-test block: RTL, flow and STA       |
| checks/                       | the project's own checks                      |
| tools/                        | step timer of the build and CI                |
| signoff/                      | signoff configuration, locked limits, pending |
| tests/                        | tests, cases and planted faults               |
| doc/                          | design review and datasheet                   |

After a change, `make update` copies the rebuilt .mag, LEF, Liberty and
Verilog over the committed ones; signoff compares them on every run.
