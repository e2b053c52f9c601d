# sar_cal constraints

create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cmp}]
set_load 0.01 [all_outputs]

# The comparator decides while clk is low and holds its answer through the
# high half, so cmp moves only after a falling edge and settles within 5 ns
# (its resolution time at slow_cold).
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# rst_n has no timing of its own. We budget its release like cmp, so that
# recovery and removal each get about half a period. It must never be
# released close to a rising edge, because the logic has no reset
# synchroniser.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rst_n]

# d and done steer the DAC, whose step must settle in the TIA before the
# comparator decides in the low half. We give the logic 2 ns after the
# rising edge, which leaves the TIA over 10 ns. The DAC has no hold
# requirement.
set_output_delay -clock clk -max 23.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
