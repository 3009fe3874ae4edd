# Pixel column: a 40 MHz-class pixel clock (25 ns), inputs/outputs at 20 % of the period.
# The same file constrains the kit-only and the mixed netlist.
current_design pixel_column
set clk_period 25.0
set clk_io_pct 0.2
create_clock -name pixel_clk -period $clk_period [get_ports clk]
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock pixel_clk $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock pixel_clk [all_outputs]
set_load 0.01 [all_outputs]
