# wo_chain timing

# Chain clock
create_clock -name clk -period 10.0 [get_ports CLK]
set_input_delay 2.0 -clock clk [get_ports CFG_IN]
set_output_delay 2.0 -clock clk [get_ports CFG_OUT]

# Drivers and loads at the edge
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
