###############################################################################
# Created by write_sdc
###############################################################################
current_design piro_logic
create_clock -name clk -period 6.4000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 3.0870 -clock [get_clocks {clk}] -min -add_delay [get_ports {data[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
