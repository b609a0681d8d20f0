# Test-mode controller flow

export DESIGN_NAME = tm_ctrl
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tm_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/tm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes ABC's target from the SDC's text with sed and cannot expand
# the Tcl variable there, so the period is given here (100 ns).
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Timing corners
# The kit has no slow file at 125 C. Of the two slow files at 1.60 V, just
# under the 1.62 V minimum, ss_n40C_1v60 gives the smaller setup and hold
# slack on this netlist, because these cells are slower cold at that supply.
# ff_n40C_1v95 is the fastest file up to 1.98 V and sets hold.
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The die is fixed rather than sized by utilisation, so that the grid's met4
# and met5 straps (27 um pitch) cross the core twice each way.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# Router seed
export OR_SEED = 7
