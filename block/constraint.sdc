# ------------------------------------------------------------------------------
# constraint.sdc           PC timing of the LFSR self-test block
# ------------------------------------------------------------------------------

current_design lfsr_selftest

set clk_period 3.0

# PC clock
create_clock -name PC -period $clk_period [get_ports PC]
set_clock_transition 0.886 [get_clocks PC]

# PC is a resonant sine with no tree, but the flow propagates the clock after
# CTS. OpenSTA reads a port transition in the kit's 20 to 80% thresholds and
# scales it by 0.8 / 0.6 at the PC pins, so the port gets 0.886 * 0.6 / 0.8
# and the pins see the 10 to 90% time of the sine.
set_input_transition [expr {0.886 * 0.6 / 0.8}] [get_ports PC]

# Seed inputs
# The tester moves seed_load and seed_in at the falling PC midpoint. They feed
# pterf_1 stages only, which are opaque while PC is low.
set_input_delay 0.0 -clock PC -clock_fall [get_ports {seed_load seed_in}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {seed_load seed_in}]

# Signature outputs
set_output_delay [expr {$clk_period * 0.2}] -clock PC [get_ports {signature[*]}]
set_load 0.005 [get_ports {signature[*]}]
