# Test-mode controller logic

PDK_ROOT ?= /opt/pdk
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_RUN := build/logic

.PHONY: logic logic-check logic-bench logic-smoke logic-convert

logic: build/tm_ctrl.vvp build/tm_ctrl_gates.v build/tm_ctrl_gates.spice

# Compile the controller for d_cosim
build/tm_ctrl.vvp: rtl/tm_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Synthesise onto the kit's cells
# The Yosys script names the Liberty by a fixed path, because Yosys scripts
# expand no environment variables.
build/tm_ctrl_gates.v: rtl/tm_ctrl.sv synth/tm_ctrl.ys
	@mkdir -p $(@D)
	ln -sfn $(LOGIC_LIBERTY) build/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l build/tm_ctrl_synth.log synth/tm_ctrl.ys

# Write the transistor netlist
build/tm_ctrl_gates.spice: build/tm_ctrl_gates.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py --cells $(LOGIC_CELLS) $< $@

logic-check: logic-convert logic-bench logic-smoke

# Check the converter on a known case and on a garbled netlist
logic-convert:
	@mkdir -p $(LOGIC_RUN)
	python3 scripts/gates_to_spice.py --cells $(LOGIC_CELLS) \
	  tests/cases/tm_ctrl_convert_case.v $(LOGIC_RUN)/convert_case.spice
	sed -n '/^\.subckt/,/^\.ends/p' $(LOGIC_RUN)/convert_case.spice | \
	  diff tests/cases/tm_ctrl_convert_case.expected -
	@if python3 scripts/gates_to_spice.py --cells $(LOGIC_CELLS) \
	  tests/cases/tm_ctrl_convert_garbled.v $(LOGIC_RUN)/convert_garbled.spice; then \
	  echo "logic-convert: a garbled netlist was accepted"; exit 1; fi
	@echo "logic-convert: passed"

# Run the self-checking bench and the reset test on both views
logic-bench: build/tm_ctrl_gates.v
	@mkdir -p $(LOGIC_RUN)
	scripts/logic_bench.sh > $(LOGIC_RUN)/bench_rtl.txt || { cat $(LOGIC_RUN)/bench_rtl.txt; exit 1; }
	@cat $(LOGIC_RUN)/bench_rtl.txt
	scripts/logic_bench.sh --gates > $(LOGIC_RUN)/bench_gates.txt || { cat $(LOGIC_RUN)/bench_gates.txt; exit 1; }
	@cat $(LOGIC_RUN)/bench_gates.txt
	@for view in rtl gates; do \
	  for figure in failures unknown_outputs; do \
	    grep -q "^$$figure = 0$$" $(LOGIC_RUN)/bench_$$view.txt || \
	      { echo "logic-check: $$figure is not 0 on the $$view view"; exit 1; }; \
	  done; \
	done

LOGIC_HAND := $(LOGIC_RUN)/hand
LOGIC_INITS := $(LOGIC_RUN)/.spiceinit $(LOGIC_HAND)/tests/cases/.spiceinit

# Kit models need these ngspice settings when a deck is run by hand
$(LOGIC_INITS):
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $@

# Copy a deck with $ROOT resolved for a run from the copy's own folder
# The root is given as a relative path, because ngspice lower-cases the
# d_cosim file name, and ngspice looks for an included file relative to the
# working folder before the deck's folder.
$(LOGIC_HAND)/%: %
	@mkdir -p $(@D)
	sed 's#\$$ROOT#../../../../..#g' $< > $@

# Run both smoke decks
# A missing or unreadable .vvp file is only a warning in ngspice, which can
# then hang, so every run has a time limit.
logic-smoke: logic $(LOGIC_INITS) $(LOGIC_HAND)/benches/tm_ctrl_cosim.inc $(LOGIC_HAND)/tests/cases/tm_ctrl_cosim_smoke.sp
	@echo "logic-smoke: co-simulation deck"
	cd $(LOGIC_HAND)/tests/cases && timeout 120 ngspice -b tm_ctrl_cosim_smoke.sp > cosim_smoke.log 2>&1 || true
	@grep -E '^[a-z_]+ = ' $(LOGIC_HAND)/tests/cases/cosim_smoke.log || true
	@grep -q '^failures = 0' $(LOGIC_HAND)/tests/cases/cosim_smoke.log || \
	  { echo "logic-smoke: co-simulation deck failed, see $(LOGIC_HAND)/tests/cases/cosim_smoke.log"; exit 1; }
	@echo "logic-smoke: gate netlist deck at tt, 125 C"
	cd $(LOGIC_RUN) && timeout 600 ngspice -b ../../tests/cases/tm_ctrl_gates_smoke.sp > gates_smoke.log 2>&1 || true
	@grep -E '^[a-z_]+ = ' $(LOGIC_RUN)/gates_smoke.log || true
	@grep -q '^iddq_logic_na = ' $(LOGIC_RUN)/gates_smoke.log || \
	  { echo "logic-smoke: gate netlist deck failed, see $(LOGIC_RUN)/gates_smoke.log"; exit 1; }
