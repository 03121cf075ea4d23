current_design ctrl

# CLOCK
# The bench clock runs at 1 kHz. It is constrained at 20 ns to keep margin at every corner.
create_clock -name CLK -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# SERIAL PORT AND RESET
# The tester drives SDI, SLD and the release of RST_N from its own copy of CLK, with up to 6 ns of skew and
# delay through the pads.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock CLK -max 6.0 [get_ports {SDI SLD RST_N}]
set_input_delay -clock CLK -min 1.0 [get_ports {SDI SLD RST_N}]

# SWITCH DRIVERS
# The outputs drive the analog test switches, and no register samples them. The output delays bound the clock to
# output path, with 6 ns of the period left for the wire and the switch drivers.
set_load 0.010 [all_outputs]
set_output_delay -clock CLK -max 6.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
