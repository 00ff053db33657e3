# emelna_sar constraints

set period 1000

# Search clock
create_clock -name clk -period $period [get_ports CLK]

# Comparator decision
# CMP is timed from the falling edge that strobes the comparator, which
# decides within 400 ns and then holds until the next falling edge.
set_input_delay -clock clk -clock_fall -max 400 [get_ports CMP]
set_input_delay -clock clk -clock_fall -min 0 [get_ports CMP]

# Enable, tracking and power-down pins
# All three are asynchronous to CLK: EN and TRACK meet their synchronisers,
# and PD and TRACK the resets. A fifth of the period keeps their nets timed
# without binding anything.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {EN PD TRACK}]
set_input_delay -clock clk -min 0 [get_ports {EN PD TRACK}]

# Drive of the comparator latch and the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# Comparator strobe
# STROBE is CLK through the gating OR, and clk propagates to it as it does
# to the flip-flops, so it has no output delay. A generated clock on the
# port is not declared, because it leaves OpenSTA's switching power NaN.

# DAC switch inverters and probe switches
# The code and the probes must settle the replica before the falling-edge
# strobe, so they are given 100 ns after the rising edge and the DAC the
# other 400 ns.
set data_outputs [get_ports {CODE[*] DONE HALF PROBE_LOW PROBE_HIGH}]
set_output_delay -clock clk -clock_fall -max 400 $data_outputs
set_output_delay -clock clk -clock_fall -min 0 $data_outputs
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
