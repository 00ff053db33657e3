# emelna build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := lna_amp lna_replica bias_dac bias_filter strongarm track_probe
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all python-packages netlists cosim layout macro block-wiring layout-picture test calib noise-table clean

all: python-packages netlists cosim layout model flow macro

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

# Draw each block in Magic, each in a folder of its own
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN := lna_core strongarm bias_filter track_probe
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
LAYOUT := build/layout/lna_core.gds

layout: $(LAYOUTS)

build/layout/lna_core.gds: layout/core_rf.tcl layout/core_dac.tcl
$(LAYOUTS): layout/draw.tcl

# Run one layout script in a fresh folder and take out the views it wrote
define magic_draw
	@rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(1).tcl < /dev/null > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@for view in $(2); do test -f build/layout/$(1)/$(1).$$view \
		|| { cat build/layout/$(1)/magic.log; echo "Magic wrote no $(1).$$view"; exit 1; }; \
		mv build/layout/$(1)/$(1).$$view build/layout/$(1).$$view; done
endef

build/layout/%.gds: layout/%.tcl
	$(call magic_draw,$*,gds)

# Join the drawn blocks and the routed logic into the macro, with its LEF
MACRO := build/layout/emelna_macro.gds

macro: $(MACRO)

$(MACRO): layout/emelna_macro.tcl layout/draw.tcl $(LAYOUTS) build/flow/flow_report.txt
	$(call magic_draw,emelna_macro,lef gds)

# Write the wiring loads between the blocks from the macro's extraction
block-wiring: $(MACRO)
	signoff extract signoff/emelna_macro.toml emelna_macro --out build/block-wiring
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell --out build/block-wiring || exit 1; done
	python3 layout/block_wiring.py build/extracted spice/block_wiring.spice

# Draw the committed pictures of the core and the macro
layout-picture: $(LAYOUT) $(MACRO)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/lna_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $(MACRO) doc/emelna_macro_layout.png

include rtl/logic.mk
include model/model.mk
include flow/flow.mk
include doc/plots.mk
include sweeps/sweeps.mk

# Run the reader tests, then every sign-off configuration. The drawn blocks
# and the macro run one after another on two cores beside the whole circuit,
# whose own runs take the other cores, and their logs are printed after it.
WHOLE_CONFIG := signoff/emelna.toml
BLOCK_CONFIGS := $(filter-out $(WHOLE_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: all
	@start=$$(date +%s); python3 -m pytest || exit 1; \
		echo "== pytest took $$(($$(date +%s) - start)) s"
	@mkdir -p build/signoff-logs; rm -f build/signoff-logs/*.log; \
	( failed=0; for config in $(BLOCK_CONFIGS); do \
		log=build/signoff-logs/$$(basename $$config .toml).log; \
		start=$$(date +%s); \
		signoff run -j 2 $$config > $$log 2>&1 || failed=1; \
		echo "== signoff run $$config took $$(($$(date +%s) - start)) s" >> $$log; \
	done; exit $$failed ) & blocks=$$!; \
	echo "signoff run $(WHOLE_CONFIG)"; \
	start=$$(date +%s); \
	signoff run $(WHOLE_CONFIG); whole=$$?; \
	echo "== signoff run $(WHOLE_CONFIG) took $$(($$(date +%s) - start)) s"; \
	wait $$blocks; status=$$?; \
	for config in $(BLOCK_CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/signoff-logs/$$(basename $$config .toml).log 2>/dev/null || echo "not run"; \
	done; \
	test $$whole -eq 0 && test $$status -eq 0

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
