# Verilog-A model of the calibrated amplifier

MODEL_OSDI := build/model/emelna.osdi

# Simulations at once in the long records
MODEL_CORES ?= 3

.PHONY: model model-temperature model-linearity

model: $(MODEL_OSDI)

# Compile the model for ngspice
$(MODEL_OSDI): model/emelna.va
	@mkdir -p $(@D)
	@rm -f $@
	openvaf $< -o $@
	@test -f $@ || { echo "openvaf wrote no $@"; exit 1; }

# Run the model bench from 0 to 70 C at each process, with the code searched at
# 27 C held beside the searched code, then tabulate it.
# The table is written even when a row fails, so that the failure is recorded.
model-temperature: python-packages netlists layout model
	@mkdir -p build/model
	bash -o pipefail -c 'signoff run -j $(MODEL_CORES) model/temperature.toml 2>&1 | tee build/model/temperature.log'; \
	status=$$?; \
	python3 model/temperature_table.py model/temperature.toml build/signoff/temperature/spec/values.csv \
		build/model/temperature.csv || status=1; \
	exit $$status

# Sweep the input power of the model at the four corners in both band settings
model-linearity: python-packages netlists layout model
	python3 model/linearity.py --cores $(MODEL_CORES)
