# ============================================================================
# constraints.sdc     column_ctrl timing: 4 MHz clock, both edges
# ============================================================================

set period 250.0

# Port budgets, fractions of the period
set input_fraction  0.2
set hold_fraction   0.05
set output_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Bench buffers in; out, one kit driver's input and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reset and start, from the rising edge
set_input_delay -clock clk -max [expr {$input_fraction * $period}] [get_ports {rst_n start}]
set_input_delay -clock clk -min [expr {$hold_fraction * $period}] [get_ports {rst_n start}]

# cmp moves only after cmp_clk rises, on the falling edge, and is read on
# the next rising edge: a half-cycle path
set_input_delay -clock clk -clock_fall -max [expr {$input_fraction * $period}] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# WR, DEC and CMP_CLK change on both edges, so theirs are half-cycle paths
set_output_delay -clock clk -max [expr {$output_fraction * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
