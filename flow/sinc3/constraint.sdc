current_design sinc3

create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]

# dout changes up to 20 ns after the rising edge, and the decimator samples it at the falling edge.
set_input_delay -max 20 -clock clk [get_ports dout]
set_input_delay -min 0 -clock clk [get_ports dout]
set_input_delay 20 -clock clk [get_ports {ratio[*] rst_n}]

# The user's logic reads word and valid at the next falling edge.
set_output_delay 10 -clock clk -clock_fall [get_ports {word[*] valid}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
