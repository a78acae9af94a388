# ------------------------------------------------------------------------------
# config.mk                LFSR self-test block on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME     = lfsr_selftest
export DESIGN_NICKNAME = lfsr_selftest
export PLATFORM        = ihp-sg13g2

BLOCK_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_HOME  := $(abspath $(BLOCK_HOME)/..)
KIT_HOME   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export VERILOG_FILES = $(BLOCK_HOME)/rtl/lfsr_selftest.v
export SDC_FILE      = $(BLOCK_HOME)/constraint.sdc

# ------------------------------------------------------------------------------
# Kit and VIRES views
# ------------------------------------------------------------------------------

# The kit's own release under PDK_ROOT replaces the platform's older copies
export TECH_LEF = $(KIT_HOME)/lef/sg13g2_tech.lef
export SC_LEF   = $(KIT_HOME)/lef/sg13g2_stdcell.lef

export ADDITIONAL_LEFS      = $(REPO_HOME)/lef/pterf_1.lef $(REPO_HOME)/lef/nterf_1.lef $(REPO_HOME)/lef/pterf_2.lef
export ADDITIONAL_TYP_LIBS  = $(REPO_HOME)/lib/vires_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPO_HOME)/lib/vires_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(REPO_HOME)/lib/vires_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(REPO_HOME)/build/gds/pterf_1.gds $(REPO_HOME)/build/gds/nterf_1.gds \
                              $(REPO_HOME)/build/gds/pterf_2.gds

export TYP_LIB_FILES  = $(KIT_HOME)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(KIT_HOME)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(KIT_HOME)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib $(ADDITIONAL_FAST_LIBS)
export LIB_FILES      = $(TYP_LIB_FILES)
export GDS_FILES      = $(KIT_HOME)/gds/sg13g2_stdcell.gds $(ADDITIONAL_GDS)

# Each corner reads its own SLOW_, TYP_ or FAST_LIB_FILES. Repair works on
# the typical and fast corners, so hold buffers are sized against the fast
# corner. The slow Liberty's max_capacitance of 2 to 4 fF, set by the 0.30 ns
# PC transition of the index, lies below the input of any buffer and wire,
# and repair_design crashed on it (signal 11 in global placement, OpenROAD
# 26Q2); block/sta.tcl still times the routed block at all three corners.
export CORNERS = typ fast

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# 120 sites by 15 rows of core inside the TopMetal1 and TopMetal2 ring; the
# platform's supply grid needs a core at least 53.6 um high.
export DIE_AREA  = 0 0 94.08 94.50
export CORE_AREA = 18.24 18.90 75.84 75.60

export PRE_FLOORPLAN_TCL  = $(BLOCK_HOME)/dont_use.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_HOME)/floorplan.tcl
export POST_PDN_TCL       = $(BLOCK_HOME)/pdn.tcl
export PRE_FILLCELL_TCL   = $(BLOCK_HOME)/fill.tcl
export POST_FILLCELL_TCL  = $(BLOCK_HOME)/filled.tcl

export PLACE_DENSITY = 0.55

# ------------------------------------------------------------------------------
# Timing repair and routing
# ------------------------------------------------------------------------------

# Hold is repaired 50 ps past zero, so that the extracted parasitics of the
# final routing keep every hold slack at or above zero.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# Fixed seed of the detailed router
export OR_SEED = 7

# The flip-flops keep the masters that the RTL names: they sit FIRM in PC
# bands sized for them, and the resizer would swap pterf_1 and pterf_2.
export DONT_USE_CELLS = pterf_1 pterf_2

# Fill cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

export NUM_CORES ?= 6
