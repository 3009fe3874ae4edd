current_design ripple
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 5.0 -clock clk [all_inputs -no_clocks]
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
