current_design trim_engine

create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 1 [get_clocks clk]

# dout changes up to 20 ns after the rising edge, and the engine samples it at the falling edge.
set_input_delay -max 20 -clock clk [get_ports dout]
set_input_delay -min 0 -clock clk [get_ports dout]
set_input_delay 20 -clock clk [get_ports {start rst_n}]

# The macro samples test and trim at the rising edge.
set_output_delay 10 -clock clk [get_ports {test trim[*] done}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
