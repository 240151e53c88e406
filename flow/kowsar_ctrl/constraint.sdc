# kowsar_ctrl timing, 24 MHz
set period 41.667

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# The comparator decides within 8 ns of the falling edge at ss, and its
# latch and route add a little.
set_input_delay 10.0 -clock clk -clock_fall [get_ports dec]
set_input_transition 0.5 [get_ports dec]

# rst_n and pd reset asynchronously and are released through the synchronizer
set_false_path -from [get_ports {rst_n pd}]

# Every phase reaches the analog drivers within 3 ns of its clock edge.
# Some phases leave on the falling edge, so the limit is a path delay from
# either edge rather than an output delay against the rising one.
set outputs [get_ports {track dac[*] az c1_track xfer clear code[*] done}]
set_max_delay 3.0 -to $outputs
set_min_delay 0.0 -to $outputs
set_load 0.03 [all_outputs]
