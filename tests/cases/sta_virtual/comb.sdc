# comb is timed by a virtual clock: no clock port, inputs and outputs constrained against vclk
create_clock -name vclk -period 2.0
set_input_delay 0.3 -clock vclk [all_inputs]
set_output_delay 0.3 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.1 [all_inputs]
