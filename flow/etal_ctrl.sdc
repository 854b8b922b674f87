#-------------------------------------------------------------------------------
# etal_ctrl.sdc   timing constraints of the frame controller
#-------------------------------------------------------------------------------
current_design etal_ctrl

# clock, 12.8 MHz
set clk_period 78.125
create_clock -name clk -period $clk_period [get_ports clk]
# jitter of two edges for setup; a hold check sees one edge
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# inputs and outputs, 20 % of the period outside the block
set io_delay [expr {$clk_period * 0.2}]
set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# asynchronous inputs
# cmp reaches only the first flop of its two-flop synchroniser, and rst_n only the reset pins
# of the reset synchroniser's two flops: neither has a clock to be timed against. The
# synchronised reset, which resets every other flop, keeps its recovery and removal checks.
set_false_path -from [get_ports cmp]
set_false_path -from [get_ports rst_n]

# on-chip variation, 5 %
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
