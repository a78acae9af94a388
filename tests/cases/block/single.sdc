# ------------------------------------------------------------------------------
# single.sdc               PC timing of the one-flip-flop case
# ------------------------------------------------------------------------------

# seed_in moves at the falling PC midpoint, while pterf_1 is opaque. The
# output delay is kept small, so that first/D holds the worst setup slack
# at every corner.
create_clock -name PC -period 3.0 [get_ports PC]
set_clock_transition 0.886 [get_clocks PC]
set_input_delay 0.0 -clock PC -clock_fall [get_ports seed_in]
set_output_delay 0.3 -clock PC [get_ports q]
set_load 0.005 [get_ports q]
