# Crossing runs and the mismatch sweep, outside CI

# Leave half of the machine's cores to other work during these long runs
SWEEP_CORES ?= 4

# Simulate the drawn core from its extraction, or leave empty for its schematic
CORE_LAYOUT ?= build/layout/lna_core.gds

.PHONY: crossings sweep sweep-codes crossing-samples core-match-samples

# Run the shortest bench of each block at the crossings
crossings: all
	@mkdir -p build
	bash -o pipefail -c 'signoff run -j $(SWEEP_CORES) -D core_layout=$(CORE_LAYOUT) sweeps/crossings.toml 2>&1 | tee build/crossings.log'

# Run the calibration bench over 30 samples at the four corners
sweep: all
	@mkdir -p build
	bash -o pipefail -c 'signoff run -j $(SWEEP_CORES) -D core_layout=$(CORE_LAYOUT) sweeps/sweep.toml 2>&1 | tee build/sweep.log'

# Run the rf bench's trim search over 30 samples at the four corners in both band settings
sweep-codes: all
	@mkdir -p build
	bash -o pipefail -c 'signoff sim -j $(SWEEP_CORES) -D core_layout=$(CORE_LAYOUT) sweeps/sweep.toml rf --out build/sweep-codes 2>&1 | tee build/sweep_codes.log'

# Run the calibration bench over 30 samples at the crossing ss_hot_low_rc
crossing-samples: all
	@mkdir -p build
	bash -o pipefail -c 'signoff run -j $(SWEEP_CORES) -D core_layout=$(CORE_LAYOUT) sweeps/crossing_samples.toml 2>&1 | tee build/crossing_samples.log'

# Run the main to replica current match over 30 samples at the typical corner
core-match-samples: all
	@mkdir -p build
	bash -o pipefail -c 'signoff sim -j $(SWEEP_CORES) signoff/emelna.toml core_match --corner tt --samples 30 --out build/core-match-samples 2>&1 | tee build/core_match_samples.log'
