LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/la.gds $(LAYOUT_BUILD)/fbdiv.gds $(LAYOUT_BUILD)/rsense.gds

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# one run of the script writes all three cells
$(LAYOUT_GDS) &: layout/core.py
	@mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/core.py $(LAYOUT_BUILD)

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_BUILD) doc/core_layout.png
