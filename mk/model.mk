# Behavioural model

MODEL_OSDI := build/model/cesloadbuffer.osdi
SWEEP_JOBS ?= 4
# --schematic characterises the core's schematic in place of its extraction
SWEEP_FLAGS ?=

.PHONY: model sweeps

# Compile the Verilog-A model
model: $(MODEL_OSDI)

$(MODEL_OSDI): models/cesloadbuffer.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Load, step and noise sweeps on the model at every corner and in both ranges, outside CI
sweeps: tools model layout
	@$(PYTHON) -m cesloadbuffer.sweeps --jobs $(SWEEP_JOBS) $(SWEEP_FLAGS)
