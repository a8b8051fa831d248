# Sequencer gate netlist

SEQ_GATES_RTL   := rtl/mix_seq.sv
SEQ_GATES_DIR   := build/seq
SEQ_GATES_JSON  := $(SEQ_GATES_DIR)/mix_seq_gates.json
SEQ_GATES_SPICE := $(SEQ_GATES_DIR)/mix_seq_gates.spice
SEQ_GATES_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_GATES_LIB   := $(SEQ_GATES_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_GATES_CELLS := $(SEQ_GATES_KIT)/spice/sky130_fd_sc_hd.spice

# Keep the flow's excluded cells out of the mapping
# The lpflow cells belong to other power domains, and ABC picks them otherwise.
SEQ_GATES_DONT_USE := -dont_use *lpflow* -dont_use *probe*

.PHONY: seq-gates

seq-gates: $(SEQ_GATES_SPICE)

# Synthesise onto the kit cells
# The Liberty is read as a library first, so the JSON keeps the direction of
# every pin of a used cell, including the tie cell's unused output.
SEQ_GATES_YOSYS  = read_liberty -lib $(SEQ_GATES_LIB);
SEQ_GATES_YOSYS += read_slang $(SEQ_GATES_RTL);
SEQ_GATES_YOSYS += synth -top mix_seq -flatten;
SEQ_GATES_YOSYS += dfflibmap $(SEQ_GATES_DONT_USE) -liberty $(SEQ_GATES_LIB);
SEQ_GATES_YOSYS += opt;
SEQ_GATES_YOSYS += abc $(SEQ_GATES_DONT_USE) -liberty $(SEQ_GATES_LIB);
SEQ_GATES_YOSYS += splitnets;
SEQ_GATES_YOSYS += opt_clean -purge;
SEQ_GATES_YOSYS += hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;
SEQ_GATES_YOSYS += opt_clean -purge;
SEQ_GATES_YOSYS += rename -enumerate;
SEQ_GATES_YOSYS += hierarchy -purge_lib -top mix_seq;
SEQ_GATES_YOSYS += check -assert -mapped;
SEQ_GATES_YOSYS += tee -q -o $(SEQ_GATES_DIR)/mix_seq_gates.stat stat;
SEQ_GATES_YOSYS += write_json $(SEQ_GATES_JSON)

$(SEQ_GATES_JSON): $(SEQ_GATES_RTL) make/seqgates.mk
	@echo "seq-gates: synthesising $(SEQ_GATES_RTL)"
	mkdir -p $(SEQ_GATES_DIR)
	rm -f $@
	yosys -q -l $(SEQ_GATES_DIR)/mix_seq_gates.log -p '$(SEQ_GATES_YOSYS)' \
	    || { tail -20 $(SEQ_GATES_DIR)/mix_seq_gates.log; echo "seq-gates: synthesis failed"; exit 1; }

# Write the transistor-level subcircuit
$(SEQ_GATES_SPICE): $(SEQ_GATES_JSON) tools/gates_spice.py
	python3 tools/gates_spice.py $(SEQ_GATES_JSON) $@ --top mix_seq \
	    --name mix_seq_gates --kit $(SEQ_GATES_CELLS)
