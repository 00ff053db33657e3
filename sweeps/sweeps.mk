# Crossing runs and the mismatch sweep, outside CI

# Leave half of the machine's cores to other work during these long runs
SWEEP_CORES ?= 4

.PHONY: crossings sweep

# Run the shortest bench of each block at the crossings
crossings: all
	@mkdir -p build
	bash -o pipefail -c 'signoff run -j $(SWEEP_CORES) sweeps/crossings.toml 2>&1 | tee build/crossings.log'

# Run the calibration bench over 30 samples at the four corners
sweep: all
	@mkdir -p build
	bash -o pipefail -c 'signoff run -j $(SWEEP_CORES) sweeps/sweep.toml 2>&1 | tee build/sweep.log'
