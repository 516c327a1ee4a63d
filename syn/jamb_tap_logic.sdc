create_clock -name clk_logic -period 8.0 [get_ports clk_logic]

# At slow and vmon 0.80 V on the extracted core the latest strobe leaf rises 4.399 ns after clk_logic
# (model testbench, whole-core cycle) and q follows within 451 ps into the heaviest q load of the
# routed logic (bank_decision), so q is valid 4.850 ns after clk_logic. A boundary tap can settle later;
# the late-tap testbench covers it.
set_input_delay 4.9 -clock clk_logic [get_ports {q[*]}]
set_input_delay 0.0 -clock clk_logic [get_ports {target[*]}]
set_false_path -from [get_ports rst_n]

# code settles within 1.5 ns and the flags within 2.5 ns of the register edge
set_output_delay 6.5 -clock clk_logic [get_ports {code[*]}]
set_output_delay 5.5 -clock clk_logic [get_ports {up down}]

set_input_transition 0.1 [all_inputs]
# q's edge into that load takes about 0.21 ns from 10 to 90% at slow
set_input_transition 0.25 [get_ports {q[*]}]
set_load 0.005 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
