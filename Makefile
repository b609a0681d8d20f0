# cesloadbuffer

CORNER ?= tt
PYTHON ?= python3
CROSSINGS_JOBS ?= 3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all sim noise plots tester datasheet crossings rc-check pytest test signoff tools clean

all: logic

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

# Condition of a run
# TEMP, VDD and RC are passed only when given, so a locked corner such as
# ss_cold keeps its own temperature, supply and R and C.
CONDITION = --corner $(CORNER)$(if $(TEMP), --temp $(TEMP))$(if $(VDD), --vdd $(VDD))$(if $(RC), --rc $(RC))
NOISE_PLOT = build/noise_$(CORNER)$(if $(TEMP),_$(TEMP)C)$(if $(VDD),_$(VDD)V)$(if $(RC),_rc$(RC)).png

# Check that a tool is on PATH
need = @command -v $(1) >/dev/null 2>&1 || { echo "make: $(1) is not on PATH; install $(2)"; exit 1; }

tools:
	$(call need,$(PYTHON),Python 3.11 or later)
	$(call need,ngspice,ngspice 45 with XSPICE and d_cosim)
	$(call need,iverilog,Icarus Verilog 12 or later)
	$(call need,vvp,Icarus Verilog 12 or later)
	$(call need,yosys,Yosys with read_slang)
	$(call need,signoff,the project's sign-off command)
	$(call need,magic,Magic 8.3 with the sky130A technology)
	$(call need,klayout,KLayout 0.30)
	$(call need,openvaf,OpenVAF for the Verilog-A model)
	$(call need,$(PYTHON_EXE),a Python with the klayout module (PYTHON_EXE))
	$(call need,openroad,OpenROAD)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME ($(FLOW_HOME)) holds no OpenROAD-flow-scripts"; exit 1; }

# Unity-gain buffer at one corner
sim: tools logic
	@$(PYTHON) -m cesloadbuffer.sim sim $(CONDITION)

# Closed-loop noise and its plot
noise: tools logic
	@$(PYTHON) -m cesloadbuffer.sim noise $(CONDITION) --plot $(NOISE_PLOT)

# Plots for the documents, at the typical corner
plots: tools logic
	@$(PYTHON) -m cesloadbuffer.sim sim --plot doc/plots/tt
	@$(PYTHON) -m cesloadbuffer.sim sim --light-load --plot doc/plots/tt_light
	@$(PYTHON) -m cesloadbuffer.sim noise --plot doc/plots/tt_noise.png

# Test program in each mode at one corner, and normal mode in the light range
# Run every mode even after a failure, so that the log holds all four tables.
tester: tools logic
	@status=0; \
	for mode in normal iddq bias; do \
	  $(PYTHON) -m cesloadbuffer.tester --mode $$mode $(CONDITION) || status=1; \
	done; \
	$(PYTHON) -m cesloadbuffer.tester --mode normal --light-load $(CONDITION) || status=1; \
	exit $$status

# Datasheet and README tables from the last sign-off run in build/signoff
# RUN names that run, for example RUN="the .ci/run of 2026-12-24 at abc1234".
datasheet:
	@test -n "$(RUN)" || { echo "make: give RUN, the words that name the sign-off run"; exit 1; }
	@$(PYTHON) -m cesloadbuffer.datasheet --run "$(RUN)"

# Offset and output transconductance with the core's RC extraction, outside CI
rc-check: tools logic layout
	@$(PYTHON) -m scripts.rc_check

# Block benches at the crossings of the ranges, outside CI
crossings: tools logic layout
	@$(PYTHON) -m cesloadbuffer.crossings --jobs $(CROSSINGS_JOBS)

pytest:
	$(PYTHON) -m pytest -q tests

# Everything from source, the tests and the test program, then sign-off on each configuration
test: tools logic model pytest logic-check tester signoff

signoff: logic layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
