LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/la.gds $(LAYOUT_BUILD)/fbdiv.gds $(LAYOUT_BUILD)/rsense.gds $(LAYOUT_BUILD)/bias.gds

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# one run of the script writes every cell
$(LAYOUT_GDS) &: layout/core.py
	@mkdir -p $(LAYOUT_BUILD)
	$(PYTHON_EXE) layout/core.py $(LAYOUT_BUILD)

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_BUILD) doc/core_layout.png

# Magic's extraction with parallel fingers merged, the netlist that the benches simulate
PEX_BUILD := build/pex
PEX := $(PEX_BUILD)/la.spice $(PEX_BUILD)/fbdiv.spice $(PEX_BUILD)/rsense.spice $(PEX_BUILD)/bias.spice

.PHONY: pex

pex: $(PEX)

$(PEX_BUILD)/%.spice: $(LAYOUT_BUILD)/%.gds cells/%.spice layout/merge.py
	@mkdir -p $(PEX_BUILD)
	signoff extract layout/extract.toml $*
	python3 layout/merge.py build/extracted/$*.spice $@
