# Crossings of the supply and temperature ranges

CROSS_CONFIG  := crossings/crossings.toml
CROSS_CORNERS := ss_cold_high ff_hot_low ss_cold_rlow ff_hot_rhigh
CROSS_BENCHES := oppoint gain s11 iip3 power bias_startup bias_loop startup
CROSS_BUILD   := build/crossings
CROSS_JOBS    := 3
CROSS_RUNS    := $(foreach corner,$(CROSS_CORNERS),$(addprefix crossing-$(corner)/,$(CROSS_BENCHES)))

.PHONY: crossings crossings-runs $(CROSS_RUNS)

# Run every bench at every crossing, then list the figures and failures
# The runs go through a make of their own, so no more than CROSS_JOBS
# simulations share the machine whatever -j the caller gave. -k lets every
# run finish after a failure, so the record is whole.
crossings: seq-lib
	@echo "crossings: $(words $(CROSS_RUNS)) runs, $(CROSS_JOBS) at a time"
	@rm -rf $(addprefix $(CROSS_BUILD)/,$(CROSS_CORNERS)) $(CROSS_BUILD)/figures.csv
	@status=0; \
	$(MAKE) --no-print-directory -k -j$(CROSS_JOBS) -f make/crossings.mk crossings-runs || status=1; \
	cat $(CROSS_BUILD)/*/*.figures > $(CROSS_BUILD)/figures.csv 2>/dev/null; \
	echo "crossings: figures in $(CROSS_BUILD)/figures.csv"; \
	cat $(CROSS_BUILD)/*/*.failed 2>/dev/null | sed 's/^/crossings: failed /'; \
	if [ $$status -ne 0 ]; then echo "crossings: FAILED, see the runs above"; exit 1; fi; \
	echo "crossings: every run passed"

crossings-runs: $(CROSS_RUNS)

# Run one bench at one corner
$(CROSS_RUNS): crossing-%:
	@rm -f $(CROSS_BUILD)/$*.failed
	@crossings/run_bench.sh $(CROSS_CONFIG) $(*D) $(*F) $(CROSS_BUILD)/$* \
	    || { echo "$(*F) at $(*D)" > $(CROSS_BUILD)/$*.failed; exit 1; }
