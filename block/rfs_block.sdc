# ----------------------------------------------------------------------------
# rfs_block.sdc        clock and port budgets of the demonstration block
# ----------------------------------------------------------------------------
current_design rfs_block

# clock
set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# port budgets, a fifth of the period each side
set_input_delay [expr {$period * 0.2}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]
