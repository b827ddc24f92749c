# User margins in ps. read_sdc runs each line at global level, so the derate check
# reads these two back after the SDC.
set setup_margin 20
set hold_margin 10

create_clock -name clk -period 500 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_clock_uncertainty -setup $setup_margin [get_clocks clk]
set_clock_uncertainty -hold $hold_margin [get_clocks clk]

set_input_delay 20 -clock clk [get_ports {data_in side_a side_b}]
set_input_transition 20 [get_ports {data_in side_a side_b}]
set_output_delay 20 -clock clk [get_ports data_out]
set_load 2 [get_ports data_out]

# Wire load keeps every gate load inside the table grids (0.72 fF up)
set_load 1 [get_nets {launch_qn middle capture_d}]
