# ------------------------------------------------------------------------------
# dont_use.tcl             dont-use cells before the floorplan's repair
# ------------------------------------------------------------------------------

# The floorplan step repairs setup before the flow applies DONT_USE_CELLS,
# and would size pterf_1 up to pterf_2 there.
set_dont_use $::env(DONT_USE_CELLS)
