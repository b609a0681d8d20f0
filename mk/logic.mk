# Test-mode controller logic

PDK_ROOT ?= /opt/pdk
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_RUN := build/logic

.PHONY: logic logic-check logic-bench logic-smoke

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

logic-check: logic-bench logic-smoke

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

# Kit models need these ngspice settings when a deck is run by hand
$(LOGIC_RUN)/.spiceinit:
	@mkdir -p $(@D)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $@

# Copy a deck with $ROOT resolved for a run in $(LOGIC_RUN)
# A relative root is used, because ngspice lower-cases the d_cosim file name.
$(LOGIC_RUN)/hand/%: %
	@mkdir -p $(@D)
	sed 's#\$$ROOT#../..#g' $< > $@

# Run both smoke decks
logic-smoke: logic $(LOGIC_RUN)/.spiceinit $(LOGIC_RUN)/hand/benches/tm_ctrl_cosim.inc \
             $(LOGIC_RUN)/hand/tests/cases/tm_ctrl_cosim_smoke.sp
	@echo "logic-smoke: co-simulation deck"
	cd $(LOGIC_RUN) && ngspice -b hand/tests/cases/tm_ctrl_cosim_smoke.sp > cosim_smoke.log 2>&1 || true
	@grep -E '^[a-z_]+ = ' $(LOGIC_RUN)/cosim_smoke.log
	@grep -q '^failures = 0' $(LOGIC_RUN)/cosim_smoke.log || \
	  { echo "logic-smoke: co-simulation deck failed, see $(LOGIC_RUN)/cosim_smoke.log"; exit 1; }
	@echo "logic-smoke: gate netlist deck at tt, 125 C"
	cd $(LOGIC_RUN) && ngspice -b ../../tests/cases/tm_ctrl_gates_smoke.sp > gates_smoke.log 2>&1 || true
	@grep -E '^[a-z_]+ = ' $(LOGIC_RUN)/gates_smoke.log
	@grep -q '^iddq_logic_na = ' $(LOGIC_RUN)/gates_smoke.log || \
	  { echo "logic-smoke: gate netlist deck failed, see $(LOGIC_RUN)/gates_smoke.log"; exit 1; }
