# sar_cal constraints

create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cmpi cmpq}]
set_load 0.01 [all_outputs]

# The comparators decide while clk is low and hold their answers through the
# high half, so cmpi and cmpq move only after a falling edge and settle within
# 5 ns (the resolution time at slow_cold).
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {cmpi cmpq}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {cmpi cmpq}]

# rst_n has no timing of its own. We budget its release like cmpi and cmpq,
# so that recovery and removal each get about half a period. It must never be
# released close to a rising edge, because the logic has no reset
# synchroniser.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rst_n]

# di and dq steer the DACs, whose steps must settle in the TIAs before the
# comparators decide in the low half. We give the logic 2 ns after the
# rising edge, which leaves the TIAs over 10 ns. The DACs have no hold
# requirement. done also holds the comparators' clocks high, so it must rise
# well inside the high half to avoid a runt, and the same 2 ns covers that.
set_output_delay -clock clk -max 23.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
