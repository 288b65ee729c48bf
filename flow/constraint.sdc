current_design cal_search

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n cmp}]
set_load 0.02 [all_outputs]

# cmp comes from the comparator's sr latch, set after cal_strobe rises on a falling edge
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# rst_n is released at any time in the period and reaches only the reset
# synchroniser, so its paths are cut. The input delay only keeps check_setup
# from reporting the port.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# every output must settle at its analog block before the next rising edge, so
# cal_strobe and cal_reset, launched on the falling edge, get half a period
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
