current_design gd_ctrl

# CLOCK
# 25 MHz nominal; timed at the 50 MHz maximum.
set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ASYNCHRONOUS CONTROLS
# EN, RANGE and TRIM change at any time and are sampled by the first synchroniser stage. A max
# delay of a tenth of the period bounds the path from the port to that stage, so pins changed
# together are sampled on one edge unless they change within 2 ns of it (the trim filter covers
# the rest for TRIM). Hold has no meaning for them. The input delay only gives the ports a clock;
# the max delay overrides it.
set async_inputs [get_ports {EN RANGE TRIM[*]}]
set_input_delay -clock CLK 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# RESET
# RST_N asserts at any time but is released by the lane's reset synchroniser on CLK, so recovery
# and removal are timed against CLK with a fifth of the period for the outside path.
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports RST_N]
set_input_delay -clock CLK -min 0.0 [get_ports RST_N]

# OUTPUTS
# READY is sampled by the lane's logic on CLK.
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports READY]
set_output_delay -clock CLK -min 0.0 [get_ports READY]

# en_a, range_a and trim_a switch the analog block, which settles over microseconds and samples nothing.
# A max delay from the register keeps them within a quarter of the period of the clock edge that
# starts READY's count. The analog side has no hold requirement, and the output delay only gives
# the ports a clock.
set analog_outputs [get_ports {en_a range_a trim_a[*]}]
set_output_delay -clock CLK 0.0 $analog_outputs
set_max_delay 5.0 -ignore_clock_latency -to $analog_outputs
set_false_path -hold -to $analog_outputs
