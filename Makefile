# ------------------------------------------------------------------------------
# Makefile                 VIRES views, characterisation and checks
# ------------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

# The machine's default PDK is another kit; every tool here reads this one.
export PDK := ihp-sg13g2

SHELL  := /bin/bash
PYTHON_EXE ?= python3
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH  := tclsh

# Cells that have a layout generator, those of them that are
# characterised, and the locked corners
CELLS   := pterf_1 nterf_1 pterfr_1 pterf_2 pterf_and2_1 pc_clamp pc_pad \
           pc_filler_1 pc_filler_5 pc_filler_10 pc_railbreak pc_corner
FLOPS   := pterf_1 nterf_1 pterf_2
# Cells whose models carry no timing: blocks with no logic, and the
# flip-flops that wait for their Liberty
PLAIN   := pterfr_1 pterf_and2_1 pc_clamp pc_pad
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

MAGS      := $(CELLS:%=build/mag/%.mag)
GDSS      := $(CELLS:%=build/gds/%.gds)
LEFS      := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_CELLS := sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dlygate4sd3_1 sg13g2_dlygate4sd1_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
LIBS      := $(CORNERS:%=build/lib/vires_%.lib)
CHAR      := $(wildcard char/*.tcl)

.PHONY: all views extracted libs doc sizing study update block block-check test constraint signoff check clean \
        run-block-check run-signoff run-constraint
.SECONDEXPANSION:

all: views extracted libs build/verilog/vires.v

# ------------------------------------------------------------------------------
# Layout views
# ------------------------------------------------------------------------------

views: $(MAGS) $(GDSS) $(LEFS) build/gds/pc_pad_strip.gds build/strip/pc_pad_strip.spice

build/mag/%.mag: cells/$$*/$$*.tcl layout/row.tcl layout/block.tcl layout/ring.tcl layout/mag.tcl
	@mkdir -p build/log
	VIRES_CELL=$* $(MAGIC) layout/mag.tcl > build/log/mag_$*.txt 2>&1
	@test -s $@ || { cat build/log/mag_$*.txt; exit 1; }

# The pad holds the clamp
build/mag/pc_pad.mag: build/mag/pc_clamp.mag

build/gds/%.gds build/lef/%.lef: build/mag/%.mag layout/views.tcl
	VIRES_CELL=$* $(MAGIC) layout/views.tcl > build/log/views_$*.txt 2>&1
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef || { cat build/log/views_$*.txt; exit 1; }
	@grep '^magic drc' build/log/views_$*.txt

# pc_pad in both flips and the ring cells between kit pads, for signoff's
# drc; its schematic takes the kit's io subcircuits from PDK_ROOT
STRIP_CELLS := pc_pad pc_clamp pc_filler_1 pc_filler_5 pc_filler_10 pc_railbreak

build/gds/pc_pad_strip.gds: $(STRIP_CELLS:%=build/gds/%.gds) layout/pad_strip.py
	$(PYTHON_EXE) layout/pad_strip.py $@ $(STRIP_CELLS:%=build/gds/%.gds)

build/strip/pc_pad_strip.spice: cells/pc_pad_strip/pc_pad_strip.spice
	@mkdir -p build/strip
	{ echo "* pc_pad_strip with the kit's io subcircuits, written by the Makefile"; \
	  echo ".include $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_io/spice/sg13g2_io.spi"; cat $<; } > $@

# ------------------------------------------------------------------------------
# Extraction and characterisation
# ------------------------------------------------------------------------------

extracted: $(EXTRACTED) $(KIT_EXTRACTED)

# kit cells that the energy benches drive, load and compare against
build/extracted/sg13g2_%.spice: signoff/vires.toml
	signoff extract signoff/vires.toml sg13g2_$*

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice signoff/vires.toml
	signoff extract signoff/vires.toml $*

libs: $(LIBS)

# The committed Liberty seeds the setup and hold searches
build/lib/vires_%.lib: $(FLOPS:%=build/extracted/%.spice) $(CHAR) $(FLOPS:%=lef/%.lef) $$(wildcard lib/vires_$$*.lib)
	tclsh char/char.tcl -seeds lib/vires_$*.lib $* $@ $(FLOPS)

# The models' delays come from the committed typical Liberty
build/verilog/vires.v: lib/vires_typ_1p20V_25C.lib char/verilog.tcl char/libread.tcl $(foreach cell,$(FLOPS) $(PLAIN),cells/$(cell)/$(cell).v)
	tclsh char/verilog.tcl $< $@ $(FLOPS) -plain $(PLAIN)

# The datasheet reads the Liberty files and the benches of the last signoff
# run; the plot is a sweep of its own at the typical corner
doc: extracted
	tclsh doc/datasheet.tcl doc/datasheet.rst
	tclsh bench/energy_sweep.tcl build/doc/energy_frequency.svg

# Sense-device sweeps on the extracted netlists, about 25 minutes a cell on
# 8 cores; the reports are committed and read by the datasheet
sizing: $(EXTRACTED)
	for cell in $(FLOPS); do tclsh bench/sizing.tcl $$cell doc/sizing/$$cell.txt || exit 1; done

# Energy and area per stored bit of the chain slices at the three corners,
# about fifteen minutes on three ngspice runs at a time; the report is
# committed and read by the datasheet
study: $(EXTRACTED) $(KIT_EXTRACTED)
	@VIRES_WORKERS=$${VIRES_WORKERS:-3} tools/step study $(TCLSH) bench/energy_slice.tcl doc/study/hold_remedies.txt

# Copy rebuilt views over the committed ones after a change. Unchanged
# files keep their time, because a fresh LEF would date the Liberty files,
# which read the cell area from it.
update: all
	for cell in $(CELLS); do \
	    cmp -s build/mag/$$cell.mag cells/$$cell/$$cell.mag || cp build/mag/$$cell.mag cells/$$cell/$$cell.mag; \
	    cmp -s build/lef/$$cell.lef lef/$$cell.lef || cp build/lef/$$cell.lef lef/$$cell.lef; \
	done
	cp $(LIBS) lib/
	tclsh char/verilog.tcl lib/vires_typ_1p20V_25C.lib verilog/vires.v $(FLOPS) -plain $(PLAIN)

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

BLOCK_CORES   := $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
BLOCK_WORK    := $(CURDIR)/build/block/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/lfsr_selftest/base
BLOCK_FLOW    := block/config.mk block/constraint.sdc block/rtl/lfsr_selftest.v \
                 block/dont_use.tcl block/floorplan.tcl block/pdn.tcl block/fill.tcl block/filled.tcl

block: build/block/6_final.odb

# The flow starts from an empty work folder, so the block is built from source
build/block/6_final.odb: $(BLOCK_FLOW) lef/pterf_1.lef lef/nterf_1.lef lef/pterf_2.lef $(CORNERS:%=lib/vires_%.lib) \
                         build/gds/pterf_1.gds build/gds/nterf_1.gds build/gds/pterf_2.gds
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME names no OpenROAD flow scripts"; exit 1; }
	@mkdir -p build/log build/block
	@rm -rf $(BLOCK_WORK) build/block/6_final.*; \
	tools/step block $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(BLOCK_WORK) \
	    NUM_CORES=$(BLOCK_CORES) finish > build/log/block.txt 2>&1; status=$$?; \
	tail -n 1 build/log/block.txt | grep '^step block' || true; \
	if [ $$status -ne 0 ]; then tail -n 40 build/log/block.txt; exit $$status; fi; \
	for ext in v spef sdc def gds odb; do \
	    cp $(BLOCK_RESULTS)/6_final.$$ext build/block/ || exit 1; \
	done

block-check: block build/extracted/pterf_1.spice build/extracted/nterf_1.spice build/extracted/pterf_2.spice
	@tools/step block-check $(MAKE) --no-print-directory run-block-check

run-block-check:
	@status=0; \
	sta -no_init -no_splash -exit block/sta.tcl || status=1; \
	sta -no_init -no_splash -exit block/stage.tcl || status=1; \
	$(TCLSH) block/function.tcl || status=1; \
	openroad -no_init -no_splash -exit block/figures.tcl 2>&1 | grep '^figures:'; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: all
	@tools/step test $(TCLSH) tests/all.tcl

signoff: all block
	@tools/step signoff $(MAKE) --no-print-directory run-signoff

run-signoff:
	@mkdir -p build/log
	@signoff run signoff/vires.toml 2>&1 | tee build/log/signoff.txt; exit $${PIPESTATUS[0]}

# Setup and hold of the committed Liberty, re-simulated on the extracted
# netlists; signoff does not simulate constraints of cells with vectors
constraint: all
	@tools/step constraint $(MAKE) --no-print-directory run-constraint

run-constraint:
	@status=0; \
	for corner in $(CORNERS); do \
	    for cell in $(FLOPS); do \
	        $(TCLSH) checks/constraint_test.tcl $$corner lib/vires_$$corner.lib $$cell || status=1; \
	    done; \
	done; \
	exit $$status

check: test
	@$(MAKE) --no-print-directory block-check
	@$(MAKE) --no-print-directory constraint
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
