# Search logic through the stock flow

FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/emelna_sar/base
FLOW_REPORT := $(FLOW_WORK)/flow_report.txt
GATE_NETLIST := $(FLOW_WORK)/emelna_sar.spice
CELL_NETLIST := $(FLOW_WORK)/emelna_sar_cells.spice
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow

flow: $(FLOW_REPORT) $(GATE_NETLIST) $(CELL_NETLIST)

# Run the flow from RTL to the routed design and time it
$(FLOW_REPORT): $(LOGIC_RTL) flow/config.mk flow/io.tcl flow/emelna_sar.sdc flow/run_flow.py
	python3 flow/run_flow.py

# Write the routed netlist as the kit's cell SPICE
$(GATE_NETLIST): $(FLOW_REPORT) flow/spice_netlist.py
	python3 flow/spice_netlist.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(KIT_CELLS) $@

# Write it again with no wiring, for the macro's layout-versus-schematic
$(CELL_NETLIST): $(FLOW_REPORT) flow/spice_netlist.py
	python3 flow/spice_netlist.py --no-wiring $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(KIT_CELLS) $@
