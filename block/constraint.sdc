current_design kuriv_block

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_input_delay 0 -clock clk [get_ports rst_n]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
