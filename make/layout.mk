# Core layout

LAYOUT_SCRIPT := layout/mix_core.tcl
LAYOUT_BUILD  := build/layout
LAYOUT_GDS    := $(LAYOUT_BUILD)/mix_core.gds
LAYOUT_PNG    := doc/mix_core_layout.png
LAYOUT_MERGED := $(LAYOUT_BUILD)/mix_core.merged.spice
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE    ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_MERGED)

# Draw the core from the kit's generators
# Magic exits 0 after a failed Tcl command, so the log is checked for the
# script's last line and the views are removed first.
$(LAYOUT_GDS): $(LAYOUT_SCRIPT)
	@echo "layout: drawing $(LAYOUT_SCRIPT)"
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) $(LAYOUT_SCRIPT) < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
	    || { tail -n 20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	grep -q "^layout: wrote" $(LAYOUT_BUILD)/magic.log \
	    || { tail -n 20 $(LAYOUT_BUILD)/magic.log; echo "layout: the script did not finish"; exit 1; }
	test -s $(LAYOUT_GDS) && test -s $(LAYOUT_BUILD)/mix_core.mag
	@echo "layout: built $(LAYOUT_GDS) and $(LAYOUT_BUILD)/mix_core.mag"

# Extract the core and merge its fingers
# Magic writes one device per finger, which makes every bench of the mixer about
# 3.5 times slower. The merged netlist keeps every parasitic capacitor and sums the
# fingers' junctions, and signoff matches it against the schematic before use.
$(LAYOUT_MERGED): $(LAYOUT_GDS) tools/merge_fingers.py
	@echo "layout: extracting mix_core"
	signoff extract signoff/mix_core.toml mix_core > $(LAYOUT_BUILD)/extract.log 2>&1 \
	    || { tail -n 20 $(LAYOUT_BUILD)/extract.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/mix_core.spice $@

# Render the drawn core for the documents
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)
