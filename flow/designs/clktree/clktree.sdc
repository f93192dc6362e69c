# clocks on the clock inputs; the muxes pick one at a time, so the clocks are logically exclusive
# and each is checked against itself at the outputs (insertion delay + output delay within a
# period); the selects are constrained against clk0
create_clock -name clk0 -period 4.0 [get_ports clk0]
create_clock -name clk1 -period 4.0 [get_ports clk1]
create_clock -name clk2 -period 5.0 [get_ports clk2]
create_clock -name clk3 -period 6.0 [get_ports clk3]
set_clock_groups -logically_exclusive -group clk0 -group clk1 -group clk2 -group clk3
set_input_delay 0.5 -clock clk0 [get_ports {sel0 sel1 en rstn}]
foreach c {clk0 clk1 clk2 clk3} { set_output_delay 0.5 -clock $c -add_delay [get_ports out*] }
set_load 0.02 [get_ports out*]
set_input_transition 0.1 [all_inputs]
