# piro_logic: recovered clock, APB clock, ports and derates

set piro_flow [file normalize $::env(PIRO_ROOT)/flow]

create_clock -name clk -period 6.4 [get_ports clk]
create_clock -name pclk -period 20.0 [get_ports pclk]

# Both crossings hold their bundle until the handshake has passed two flip-flops, so a
# bundle path needs one cycle of the faster clock and has no hold requirement.
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks pclk]
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {data[*] edge_bits[*] limit}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_load 0.02 [all_outputs]

# deserializer bits, measured in ngspice
source $piro_flow/s2_input_delay.sdc

# APB, 40% of the pclk period outside on each side
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max 8.0 $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max 8.0 [get_ports {prdata[*] pready ana_rst}]
set_output_delay -clock pclk -min 0.0 [get_ports {prdata[*] pready ana_rst}]

# analog controls and the word, half a clk period outside
set clk_outputs [get_ports {rx_word[*] word_clk word_valid lock trained err_flags[*] fast cal
    ctle[*] ctle_b[*] vga[*] vga_b[*] dsel_even[*] dsel_even_b[*] dsel_odd[*] dsel_odd_b[*]
    dweight[*] dweight_b[*] esel_even[*] esel_even_b[*] esel_odd[*] esel_odd_b[*]
    eweight[*] eweight_b[*] trim_lvl[*] trim_sign[*] trim_sign_b[*] slice_lvl[*] slice_sign_b[*]
    edge_code_o[*] data_code_o[*]}]
set_output_delay -clock clk -max 3.2 $clk_outputs
set_output_delay -clock clk -min 0.0 $clk_outputs

# Reset and the DCOC limit flag are asynchronous and each enters through a two-flop
# synchroniser, so no path from them is timed.
set_false_path -from [get_ports {rst_n limit}]

# The loop filter, the offset calibration and the pattern checker act once a word, and
# their registers load only in one of the word's two clk cycles, so the paths between them
# are two-cycle paths.
source $piro_flow/word_rate.sdc

set_timing_derate -early 0.95
set_timing_derate -late 1.05
