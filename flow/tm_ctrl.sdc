# Test-mode controller constraints

# Tester clock
# The tester shifts one bit a microsecond. The clock is constrained at a
# 100 ns vector period, so the controller keeps a tenfold margin.
set period 100.0
create_clock -name tm_clk -period $period [get_ports tm_clk]
set_clock_uncertainty -setup 0.25 [get_clocks tm_clk]
set_clock_uncertainty -hold 0.1 [get_clocks tm_clk]

# Tester inputs
# The tester may change its pins right after the sampling edge, so hold is
# checked against a minimum delay of 0. rst_n is timed like the others, which
# checks recovery and removal at its release.
set tester_inputs [get_ports {tm_din tm_latch rst_n}]
set_input_delay -clock tm_clk -max [expr {0.3 * $period}] $tester_inputs
set_input_delay -clock tm_clk -min 0.0 $tester_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $tester_inputs

# Mode outputs into the testmode switches
set mode_outputs [get_ports {pd bias_en}]
set_output_delay -clock tm_clk -max [expr {0.2 * $period}] $mode_outputs
set_output_delay -clock tm_clk -min 0.0 $mode_outputs
set_load 0.01 $mode_outputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
