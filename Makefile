# moomix

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := oppoint gain s11 iip3 ifbw power ringdown noise bias_startup bias_loop bias_pdown \
           leakage startup system model seqbench
PYTHON  ?= python3

.PHONY: all sim test pytest signoff clean

all: seq-lib seq-gates logic layout

include make/logic.mk
include make/seqgates.mk
include make/layout.mk
include make/crossings.mk
include make/model.mk
include make/plots.mk
include make/curves.mk
include make/bias_ibl.mk

# Run the mixer's benches at the typical corner in parallel, then print their figures
# pdown, reenable, mismatch and the flow take longest and run with make signoff.
sim: all
	signoff sim signoff/moomix.toml $(BENCHES) --corner tt --out build/sim
	@cat build/sim/spec/table.md

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, keeping each log
signoff: all
	@mkdir -p build/logs
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff: $$config"; \
	    signoff run $$config > build/logs/$$name.log 2>&1; \
	    code=$$?; tail -n 60 build/logs/$$name.log; \
	    verdict=$$(tail -n 1 build/logs/$$name.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "signoff: $$config ended with '$$verdict' (exit $$code)"; status=1 ;; \
	    esac; \
	done; \
	echo "signoff: pending items"; cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
