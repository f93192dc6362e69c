# gcd timing constraint for both platforms (ours and sky130hd), in the form of ORFS's
# designs/sky130hd/gcd/constraint.sdc (ORFS reads clk_period from the `set clk_period` line, so it
# stays a literal): one clock on port clk, inputs and outputs at 20 % of the period, ORFS's
# 1.1 ns, which neither platform meets, so both are pushed as far as repair_timing goes; fmax is then
# 1 / (period - worst slack) of the routed block (flow/gcd_sta.tcl). A looser 2.5 ns left sky130hd
# at 3.04 ns (1.1 ns: 2.63 ns) in the same run time.
current_design gcd

set clk_name core_clock
set clk_port_name clk
set clk_period 1.1
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
