# clk_logic rises about 0.2 ns after clk_in, and q is valid 4.9 ns after clk_in when slow
create_clock -name clk_logic -period 8.0 [get_ports clk_logic]
set_input_delay 4.7 -clock clk_logic [get_ports {q[*]}]
set_input_delay 0.0 -clock clk_logic [get_ports {target[*]}]
set_false_path -from [get_ports rst_n]

# code settles within 1.5 ns and the flags within 2.5 ns of the register edge
set_output_delay 6.5 -clock clk_logic [get_ports {code[*]}]
set_output_delay 5.5 -clock clk_logic [get_ports {up down}]

set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
