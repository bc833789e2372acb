current_design tokar_trim

# tester clock, 1 MHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# tester inputs settle a fifth of the period after the rising edge
set_input_delay 200 -clock clk [get_ports {rst_n start}]

# cmp_out answers the strobe, which leaves on the falling edge
set_input_delay 100 -clock clk -clock_fall [get_ports cmp_out]

set_output_delay 200 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
