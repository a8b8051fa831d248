# Block layouts

LAYOUT_BUILD  := build/layout
LAYOUT_PAINT  := layout/paint.tcl
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE    ?= python3

.PHONY: layout macro macro-antenna route-loads layout-png bias-layout-png macro-layout-png

layout: $(LAYOUT_BUILD)/mix_core.merged.spice $(LAYOUT_BUILD)/mix_bias.merged.spice macro

# Draw one block from the kit's generators
# Each block removes only its own views and log, so blocks can be drawn in
# parallel. Magic exits 0 after a failed Tcl command, so the log is checked
# for the script's last line.
define draw_block
	@echo "layout: drawing layout/$(1).tcl"
	rm -rf $(LAYOUT_BUILD)/$(1) $(LAYOUT_BUILD)/$(1).gds $(LAYOUT_BUILD)/$(1).mag $(LAYOUT_BUILD)/$(1).magic.log
	mkdir -p $(LAYOUT_BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl < /dev/null > $(LAYOUT_BUILD)/$(1).magic.log 2>&1 \
	    || { tail -n 20 $(LAYOUT_BUILD)/$(1).magic.log; exit 1; }
	grep -q "^layout: wrote" $(LAYOUT_BUILD)/$(1).magic.log \
	    || { tail -n 20 $(LAYOUT_BUILD)/$(1).magic.log; echo "layout: layout/$(1).tcl did not finish"; exit 1; }
	test -s $(LAYOUT_BUILD)/$(1).gds && test -s $(LAYOUT_BUILD)/$(1).mag
	@echo "layout: built $(LAYOUT_BUILD)/$(1).gds and $(LAYOUT_BUILD)/$(1).mag"
endef

$(LAYOUT_BUILD)/mix_core.gds: layout/mix_core.tcl $(LAYOUT_PAINT)
	$(call draw_block,mix_core)

$(LAYOUT_BUILD)/mix_bias.gds: layout/mix_bias.tcl $(LAYOUT_PAINT)
	$(call draw_block,mix_bias)

# Assemble the macro from the drawn blocks and the logic block's GDS
# The script writes the GDS and the LEF abstract, and no .mag of its own.
MACRO_VIEWS := $(LAYOUT_BUILD)/moomix_macro.gds $(LAYOUT_BUILD)/moomix_macro.lef

macro: $(LAYOUT_BUILD)/moomix_macro.gds $(LAYOUT_BUILD)/moomix_macro.spice $(LAYOUT_BUILD)/moomix_macro.antenna.log

$(LAYOUT_BUILD)/moomix_macro.gds: layout/moomix_macro.tcl $(LAYOUT_PAINT) \
        $(LAYOUT_BUILD)/mix_core.gds $(LAYOUT_BUILD)/mix_bias.gds $(LOGIC_GDS)
	@echo "layout: assembling layout/moomix_macro.tcl"
	rm -f $(MACRO_VIEWS) $(LAYOUT_BUILD)/moomix_macro.magic.log
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/moomix_macro.tcl < /dev/null > $(LAYOUT_BUILD)/moomix_macro.magic.log 2>&1 \
	    || { tail -n 20 $(LAYOUT_BUILD)/moomix_macro.magic.log; exit 1; }
	grep -q "^layout: wrote" $(LAYOUT_BUILD)/moomix_macro.magic.log \
	    || { tail -n 20 $(LAYOUT_BUILD)/moomix_macro.magic.log; echo "layout: layout/moomix_macro.tcl did not finish"; exit 1; }
	test -s $(LAYOUT_BUILD)/moomix_macro.gds && test -s $(LAYOUT_BUILD)/moomix_macro.lef
	@echo "layout: built $(MACRO_VIEWS)"

# Check the macro's antenna ratios
# signoff runs no antenna rules. Magic prints each violation and its ratio, and
# the run must analyse gates and finish for the check to count.
macro-antenna: $(LAYOUT_BUILD)/moomix_macro.antenna.log

$(LAYOUT_BUILD)/moomix_macro.antenna.log: $(LAYOUT_BUILD)/moomix_macro.gds layout/macro_antenna.tcl
	@echo "layout: checking the macro's antenna ratios"
	rm -rf $(LAYOUT_BUILD)/antenna $@
	mkdir -p $(LAYOUT_BUILD)/antenna
	cd $(LAYOUT_BUILD)/antenna && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/macro_antenna.tcl \
	    < /dev/null > antenna.log 2>&1 || { tail -n 20 antenna.log; exit 1; }
	grep -q "gates analyzed" $(LAYOUT_BUILD)/antenna/antenna.log \
	    && grep -q "^antennacheck finished" $(LAYOUT_BUILD)/antenna/antenna.log \
	    || { tail -n 20 $(LAYOUT_BUILD)/antenna/antenna.log; echo "layout: the antenna check did not finish"; exit 1; }
	! grep -A3 "Antenna violation" $(LAYOUT_BUILD)/antenna/antenna.log \
	    || { echo "layout: antenna violation in the macro"; exit 1; }
	cp $(LAYOUT_BUILD)/antenna/antenna.log $@
	@echo "layout: no antenna violation, $$(grep -o '[0-9]* gates analyzed' $@)"

# Extract the macro, capacitance only, as signoff does
$(LAYOUT_BUILD)/moomix_macro.spice: $(LAYOUT_BUILD)/moomix_macro.gds spice/moomix_macro.spice $(LOGIC_SPICE)
	@echo "layout: extracting moomix_macro"
	signoff extract signoff/moomix_macro.toml moomix_macro > $(LAYOUT_BUILD)/moomix_macro.extract.log 2>&1 \
	    || { tail -n 20 $(LAYOUT_BUILD)/moomix_macro.extract.log; exit 1; }
	cp build/extracted/moomix_macro.spice $@

# Compare the analog top's route loads with the routes that the macro draws
route-loads: $(LAYOUT_BUILD)/moomix_macro.spice $(LAYOUT_BUILD)/mix_core.merged.spice $(LAYOUT_BUILD)/mix_bias.merged.spice
	python3 tools/net_caps.py $(LAYOUT_BUILD)/moomix_macro.spice \
	    $(LAYOUT_BUILD)/mix_core.merged.spice $(LAYOUT_BUILD)/mix_bias.merged.spice \
	    --routes spice/moomix.spice moomix_routes

# Extract a block and merge its fingers
# Magic writes one device per finger, which makes every bench of the mixer about
# 3.5 times slower. The merged netlist keeps every parasitic capacitor and sums the
# fingers' junctions, and signoff matches it against the schematic before use.
# The merged form also simulates as the schematic does. Finger by finger, the kit's
# models moved the bias's mirror ratios by up to 4.8% at slow_cold and fast_hot.
$(LAYOUT_BUILD)/%.merged.spice: $(LAYOUT_BUILD)/%.gds tools/merge_fingers.py
	@echo "layout: extracting $*"
	signoff extract signoff/$*.toml $* > $(LAYOUT_BUILD)/$*.extract.log 2>&1 \
	    || { tail -n 20 $(LAYOUT_BUILD)/$*.extract.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/$*.spice $@

# Render the drawn blocks for the documents
layout-png: $(LAYOUT_BUILD)/mix_core.gds
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_BUILD)/mix_core.gds doc/mix_core_layout.png

bias-layout-png: $(LAYOUT_BUILD)/mix_bias.gds
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_BUILD)/mix_bias.gds doc/mix_bias_layout.png --width 500

macro-layout-png: $(LAYOUT_BUILD)/moomix_macro.gds
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_BUILD)/moomix_macro.gds doc/moomix_macro_layout.png --width 900
