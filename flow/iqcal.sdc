set clk_period 8000
set port_budget 300

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk fell rst_n}]
set_load 0.05 [all_outputs]

# INPUTS
# The hold-and-compare latch changes fell on the falling clock edge, so its budget counts
# from that edge.
set_input_delay -clock clk -clock_fall -max $port_budget [get_ports fell]
set_input_delay -clock clk -clock_fall -min 0 [get_ports fell]
set_input_delay -clock clk -max $port_budget [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# OUTPUTS
# The codes must settle within the budget after the rising edge, because the channel and the
# detector settle during the high half that follows.
set_output_delay -clock clk -max [expr {$clk_period - $port_budget}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
