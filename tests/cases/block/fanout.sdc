# ------------------------------------------------------------------------------
# fanout.sdc               PC timing of the two-phase case
# ------------------------------------------------------------------------------

create_clock -name PC -period 3.0 [get_ports PC]
set_clock_transition 0.886 [get_clocks PC]
set_input_delay 0.0 -clock PC -clock_fall [get_ports seed_in]
set_input_transition 0.05 [get_ports seed_in]
set_output_delay 0.3 -clock PC [get_ports q]
set_load 0.005 [get_ports q]
set_output_delay 0.3 -clock PC [get_ports side_y]
set_load 0.005 [get_ports side_y]
