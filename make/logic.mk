# Sequencer logic

SEQ_RTL    := rtl/mix_seq.sv
SEQ_COSIM  := rtl/mix_seq_cosim.sv
SEQ_BUILD  := build/seq
SEQ_LIB    := $(SEQ_BUILD)/mix_seq_cosim.so
VLNGGEN    := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: seq-lib seq-bench seq-reset seq-clean logic logic-lvs

seq-lib: $(SEQ_LIB)

# Build the d_cosim library
# vlnggen names the library after the first argument that ends in .v, so the
# wrapper is copied in under that name. Paths stay relative, so a copy of the
# project builds from its own sources. vlnggen exits 0 on a failed compile,
# so the library is removed first and looked for afterwards.
$(SEQ_LIB): $(SEQ_RTL) $(SEQ_COSIM)
	@echo "seq-lib: verilating $(SEQ_COSIM)"
	rm -rf $(SEQ_BUILD)/cosim $@
	mkdir -p $(SEQ_BUILD)/cosim
	cp $(SEQ_COSIM) $(SEQ_BUILD)/cosim/mix_seq_cosim.v
	cd $(SEQ_BUILD)/cosim && ngspice -b $(VLNGGEN) -- \
	    --top-module mix_seq_cosim -Wall \
	    mix_seq_cosim.v ../../../$(SEQ_RTL) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(SEQ_BUILD)/cosim/mix_seq_cosim.so \
	    || { cat $(SEQ_BUILD)/cosim/vlnggen.log; echo "seq-lib: no library built"; exit 1; }
	cp $(SEQ_BUILD)/cosim/mix_seq_cosim.so $@
	@echo "seq-lib: built $@"

seq-bench:
	tb/icarus.sh seq_bench failures

seq-reset:
	tb/icarus.sh seq_reset unknown_outputs

seq-clean:
	rm -rf $(SEQ_BUILD)

# Logic block through the OpenROAD flow

LOGIC_BUILD   := build/logic
LOGIC_RESULTS := $(LOGIC_BUILD)/flow/results/sky130hd/mix_logic/base
LOGIC_GDS     := $(LOGIC_BUILD)/mix_logic.gds
LOGIC_SPICE   := $(LOGIC_BUILD)/mix_logic.spice
LOGIC_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_SOURCES := rtl/mix_logic.sv $(SEQ_RTL) flow/config.mk flow/mix_logic.sdc flow/dont_touch.tcl \
                 flow/pins.tcl flow/post_cts.tcl flow/timing.tcl flow/mix_logic_flow.sh

logic: $(LOGIC_GDS) $(LOGIC_SPICE)

# Flow the block, then take its layout and netlist
# The LVS netlist is the flow's CDL with the cells that hold no device left
# out, ports in the order clk en fc ready VDD VSS.
$(LOGIC_GDS) $(LOGIC_SPICE) &: $(LOGIC_SOURCES) tools/cdl_spice.py
	@echo "logic: flowing mix_logic into $(LOGIC_BUILD)"
	rm -rf $(LOGIC_BUILD)
	flow/mix_logic_flow.sh $(LOGIC_BUILD)
	cp $(LOGIC_RESULTS)/6_final.gds $(LOGIC_GDS)
	python3 tools/cdl_spice.py $(LOGIC_RESULTS)/6_final.cdl $(LOGIC_SPICE) \
	    --kit $(LOGIC_KIT) --top mix_logic --ports clk en fc ready VDD VSS
	test -s $(LOGIC_GDS) && test -s $(LOGIC_SPICE)
	@echo "logic: wrote $(LOGIC_GDS) and $(LOGIC_SPICE)"

# Match the layout against the netlist
# Magic extracts the GDS flat and netgen compares it with the netlist on the
# kit's cell netlists. netgen exits 0 on a mismatch, so its report is read.
LOGIC_LVS := $(LOGIC_BUILD)/lvs

logic-lvs: $(LOGIC_GDS) $(LOGIC_SPICE)
	@echo "logic-lvs: extracting $(LOGIC_GDS)"
	rm -rf $(LOGIC_LVS)
	mkdir -p $(LOGIC_LVS)
	cd $(LOGIC_LVS) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../../flow/extract.tcl > extract.log 2>&1
	test -s $(LOGIC_LVS)/mix_logic_extracted.spice || { tail -20 $(LOGIC_LVS)/extract.log; exit 1; }
	@echo "logic-lvs: comparing with $(LOGIC_SPICE)"
	cd $(LOGIC_LVS) && netgen -batch source ../../../flow/lvs.tcl > lvs.log 2>&1
	grep -q "Cell pin lists are equivalent" $(LOGIC_LVS)/mix_logic_lvs.report \
	    && grep -q "Final result: Circuits match uniquely" $(LOGIC_LVS)/mix_logic_lvs.report \
	    || { tail -40 $(LOGIC_LVS)/lvs.log; echo "logic-lvs: the layout does not match"; exit 1; }
	@echo "logic-lvs: the layout matches the netlist"
