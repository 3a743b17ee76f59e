current_design lo_cal

# clocks
create_clock -name clk_ref -period 250 [get_ports clk_ref]
# lo stays under 14 MHz at the fast corner and code 1023
create_clock -name lo -period 71.4 [get_ports lo]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ports driven and read by clk_ref logic
set data_inputs [get_ports {rst_n start target[*]}]
set_input_delay -clock clk_ref -max 50 $data_inputs
set_input_delay -clock clk_ref -min 0 $data_inputs
set_output_delay -clock clk_ref -max 50 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

# The Gray count crosses into clk_ref through two flip-flops, and rst_n releases
# the lo counter at any phase of lo. Both crossings keep a bound of one lo
# period on the data path, so the Gray bits never skew by a whole count, and
# have no hold check.
set_max_delay -ignore_clock_latency 71.4 -from [get_clocks lo] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency 71.4 -from [get_clocks clk_ref] -to [get_clocks lo]
set_false_path -hold -from [get_clocks lo] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks lo]
