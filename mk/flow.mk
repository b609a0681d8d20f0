# Stock OpenROAD flow of the controller

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: flow

# Place and route tm_ctrl, then print its violations and slack
flow: tools
	@$(PYTHON) flow/run.py
