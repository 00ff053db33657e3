# emelna build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := lna_amp lna_replica bias_dac bias_filter strongarm track_probe
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all python-packages netlists cosim layout layout-picture test calib noise-table clean

all: python-packages netlists cosim layout model flow

# Install the pinned Python packages that the benches and tests import
PYTHON_STAMP := build/python-packages.stamp

python-packages: $(PYTHON_STAMP)

$(PYTHON_STAMP): requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) --netlist_filename $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw the core in Magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT := build/layout/lna_core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/lna_core.tcl layout/core_rf.tcl layout/core_dac.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl < /dev/null > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@test -f $@ || { cat $(@D)/magic.log; echo "Magic wrote no $@"; exit 1; }

# Draw the committed picture of the layout
layout-picture: $(LAYOUT)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/lna_core_layout.png

include rtl/logic.mk
include model/model.mk
include flow/flow.mk
include doc/plots.mk
include sweeps/sweeps.mk

# Run the reader tests, then every sign-off configuration
test: all
	@start=$$(date +%s); python3 -m pytest || exit 1; \
		echo "== pytest took $$(($$(date +%s) - start)) s"
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "== signoff run $$config took $$(($$(date +%s) - start)) s"; \
	done

# Run the calibration bench once at the typical corner of the 2.4 GHz setting
calib: all
	signoff sim sweeps/quick.toml calib --corner tt --out build/calib
	@python3 benches/calib_summary.py build/calib/spec/calib/tt

# Group the output noise at the slow hot corner by block
noise-table: all
	signoff sim sweeps/quick.toml rf --corner ss_hot --out build/noise-table
	@python3 benches/noise_table.py build/noise-table/spec/rf/ss_hot

clean:
	rm -rf build
