# Readout at 40 MHz, every register on the CLK fall

current_design readout

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# D settles within a few ns of the CLK rise and holds until the next rise.
set_input_delay -clock clk -max 5.0 [get_ports dout]
set_input_delay -clock clk -min 0.2 [get_ports dout]
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
