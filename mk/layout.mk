# Block layouts

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_CELLS := core bias testmode
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/plots/%_layout.png)

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# Draw a block
build/gds/%.gds: layout/%.py layout/draw.py
	$(PYTHON_EXE) $<

# Picture of each drawn block for the documents
layout-plot: $(LAYOUT_PNG)

doc/plots/%_layout.png: build/gds/%.gds layout/plot.py
	@mkdir -p $(dir $@)
	GDS=$< PNG=$@ klayout -zz -r layout/plot.py
