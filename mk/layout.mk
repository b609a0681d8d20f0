# Core layout

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_GDS := build/gds/core.gds
LAYOUT_PNG := doc/plots/core_layout.png

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# Draw the core
$(LAYOUT_GDS): layout/core.py
	$(PYTHON_EXE) layout/core.py

# Picture of the drawn core for the documents
layout-plot: $(LAYOUT_GDS) layout/plot.py
	@mkdir -p $(dir $(LAYOUT_PNG))
	GDS=$(LAYOUT_GDS) PNG=$(LAYOUT_PNG) klayout -zz -r layout/plot.py
