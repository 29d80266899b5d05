# SAR trim timing

# tester clock, 100 kHz
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# comparator decision arrives within half a period of the falling edge
set_input_delay -clock clk -clock_fall 1000 [get_ports cmp]

# tester inputs
set_input_delay -clock clk 2000 [get_ports {rst_n trim_en fuse*}]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]

# pads and analog loads
set_output_delay -clock clk 2000 [all_outputs]
set_load 0.05 [all_outputs]
