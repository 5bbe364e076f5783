create_clock -name refclk -period 4000 [get_ports refclk]
create_clock -name divclk -period 1000 [get_ports divclk]
set_clock_groups -asynchronous -group {refclk} -group {divclk}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
