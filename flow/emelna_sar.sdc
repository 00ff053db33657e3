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
# All three are asynchronous to CLK and are not timed. EN and TRACK each meet
# the first flop of a synchroniser, and PD is the only asynchronous clear. PD
# can be released at any time because on the first edge every register but
# the first synchroniser stages loads its reset value again.
set_false_path -from [get_ports {EN PD TRACK}]

# Drive of the comparator latch and the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# Comparator strobe
# STROBE is CLK through the gating OR, and clk propagates to it as it does
# to the flip-flops, so it has no output delay. A generated clock on the
# port is not declared, because it leaves OpenSTA's switching power NaN.

# Strobe gate
# The enable must change only while CLK is high at the gate, so that STROBE
# cannot glitch. OpenSTA infers a clock-gating check only on a gate that
# clocks a register, and STROBE leaves the block, so the check is written as
# two data checks on the gate that drives STROBE in the synthesised netlist.
# Data checks are zero-cycle, so the multicycle paths put the setup check on
# the falling edge after the launching edge and the hold check on the
# launching edge itself. write_sdc carries them by pin name to later stages.
set strobe_driver [get_pins -quiet -of_objects [get_nets -quiet STROBE] -filter "direction==output"]
if {[llength $strobe_driver] != 1} {
    error "cannot find the gate that drives STROBE"
}
set gate_clock {}
set gate_enable {}
foreach pin [get_pins -of_objects [get_cells -of_objects $strobe_driver] -filter "direction==input"] {
    if {[get_full_name [get_nets -of_objects $pin]] eq "CLK"} {
        lappend gate_clock $pin
    } else {
        lappend gate_enable $pin
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "the gate that drives STROBE is not a two-input gate on CLK"
}
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0
set_multicycle_path -setup 1 -to $gate_enable
set_multicycle_path -hold -1 -to $gate_enable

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
