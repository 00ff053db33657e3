# emelna build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := lna_amp lna_replica bias_dac bias_filter strongarm
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists cosim test calib clean

all: netlists cosim

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) --netlist_filename $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

include rtl/logic.mk

# Run the reader tests, then every sign-off configuration
test: all
	python3 -m pytest
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Run the calibration bench at the typical corner
calib: all
	signoff sim signoff/emelna.toml calib --corner tt

clean:
	rm -rf build
