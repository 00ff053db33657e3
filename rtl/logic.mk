# Search logic build

LOGIC_RTL := rtl/emelna_sar.sv
COSIM_RTL := rtl/emelna_sar_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/emelna_sar_cosim.so

.PHONY: cosim cosim-smoke logic-bench logic-reset logic-synth

cosim: $(COSIM_LIB)

# Build the d_cosim library with vlnggen
# vlnggen names its output after the first source that ends in .v, so the
# wrapper is linked in under that name. It reports a failed build only by
# leaving no library, which the last line checks.
$(COSIM_LIB): $(LOGIC_RTL) $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../$(COSIM_RTL) $(COSIM_DIR)/emelna_sar_cosim.v
	cd $(COSIM_DIR) && ngspice -b vlnggen -- -Wall --top-module emelna_sar_cosim \
		../../$(LOGIC_RTL) emelna_sar_cosim.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

# Run one search through d_cosim
cosim-smoke: $(COSIM_LIB)
	python3 tests/logic/run_cosim_smoke.py

# Run the cocotb bench on Icarus
logic-bench:
	python3 tests/logic/run_bench.py

# Run the reset test on Icarus
logic-reset:
	python3 tests/logic/run_reset.py

# Synthesise with Yosys and count cells
logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL); synth -top emelna_sar; tee -o build/logic/synth_stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$' build/logic/synth_stat.txt
