current_design trim_search

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# first from the channel's sampler, settled 4.0 to 9.5 ns after the rising edge
set_input_delay -clock clk -max 9.5 [get_ports first]
set_input_delay -clock clk -min 4.0 [get_ports first]

# the tester drives start and rst_n 0.5 to 2.0 ns after the rising edge
set_input_delay -clock clk -max 2.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.5 [get_ports {start rst_n}]

# tmode and trim change only at the edge that starts a discarded conversion, and
# must settle before the next edge, with 1 ns left for the wiring to the channel
set_output_delay -clock clk -max 1.0 [get_ports {tmode[*] trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {tmode[*] trim[*]}]

# the tester strobes sdo and done at the next rising edge
set_output_delay -clock clk -max 2.0 [get_ports {sdo done}]
set_output_delay -clock clk -min 0.0 [get_ports {sdo done}]
