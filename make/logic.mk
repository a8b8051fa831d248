# Sequencer logic

SEQ_RTL    := rtl/mix_seq.sv
SEQ_COSIM  := rtl/mix_seq_cosim.sv
SEQ_BUILD  := build/seq
SEQ_LIB    := $(SEQ_BUILD)/mix_seq_cosim.so
VLNGGEN    := /usr/local/share/ngspice/scripts/vlnggen

.PHONY: seq-lib seq-bench seq-reset seq-flow seq-clean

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

seq-flow:
	flow/mix_seq_flow.sh

seq-clean:
	rm -rf $(SEQ_BUILD)
