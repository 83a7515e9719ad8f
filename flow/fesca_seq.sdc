set clk_period 20000

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n leaves a synchroniser in fesca_ctrl on the rising edge of this clock
set_input_delay -clock clk -max 2000 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# cancel_en and range are asynchronous and pass two flops before they are used, so
# only their arrival is bounded and hold is not checked
set_input_delay -clock clk 0 [get_ports {cancel_en range}]
set_max_delay 1000 -ignore_clock_latency -from [get_ports {cancel_en range}]
set_false_path -hold -from [get_ports {cancel_en range}]

# the outputs feed isolation gates and switch drivers, not a register on clk
set_output_delay -clock clk -max 2000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
