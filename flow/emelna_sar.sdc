# emelna_sar constraints

set period 1000

# Search clock
create_clock -name clk -period $period [get_ports CLK]

# Comparator decision
# CMP is timed from the falling edge that strobes the comparator, which
# decides within 400 ns and then holds until the next falling edge.
set_input_delay -clock clk -clock_fall -max 400 [get_ports CMP]
set_input_delay -clock clk -clock_fall -min 0 [get_ports CMP]

# Enable and power-down pins
# Both are asynchronous to CLK: EN meets the synchroniser and PD the resets.
# A fifth of the period keeps their nets timed without binding anything.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {EN PD}]
set_input_delay -clock clk -min 0 [get_ports {EN PD}]

# Drive of the comparator latch and the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# DAC switch inverters
# The code must settle the replica before the falling-edge strobe, so the
# outputs are given 100 ns after the rising edge and the DAC the other 400 ns.
set_output_delay -clock clk -clock_fall -max 400 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
