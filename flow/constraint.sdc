# SISAL control logic, in ps and fF

# clocks from the analog macro
create_clock -name refclk -period 4000 [get_ports refclk]
create_clock -name divclk -period 1000 [get_ports divclk]

# The divided count crosses into REFCLK as a Gray code and the watchdog by a handshake, each
# through two flops, so no path between the clocks is timed.
set_clock_groups -asynchronous -group {refclk} -group {divclk}

set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus and codes to the macro, in the REFCLK domain
set bus_inputs [get_ports {address[*] write_data[*] write}]
set_input_delay 800 -clock refclk $bus_inputs
set_input_transition 40 [all_inputs]
set_output_delay 800 -clock refclk [all_outputs]
set_load 2 [all_outputs]

# The reset is asserted asynchronously and released through reset_sync in each domain.
set_false_path -from [get_ports rst_n]
