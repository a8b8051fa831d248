# Datasheet plots

PLOTS_RUN           ?= build/signoff/moomix/spec
PLOTS_OUT           ?= doc
PLOTS_MODEL_GAIN    ?=
PLOTS_MODEL_POWER   ?=
PLOTS_MODEL_CORNERS ?=
PLOTS_COMPRESSION   ?=
PLOTS_LO_DRIVE      ?=
PLOTS_FLAGS         ?=
PYTHON              ?= python3

.PHONY: plots

# Draw from a finished run's folders only
# The target has no prerequisites, so it never rebuilds the layout or reruns a bench.
# PLOTS_MODEL_CORNERS takes CORNER=CSV words, and PLOTS_FLAGS passes --bench-folder
# and --iip3-extra.
plots:
	$(PYTHON) tools/datasheet_plots.py --run $(PLOTS_RUN) --out $(PLOTS_OUT) \
	    $(if $(PLOTS_MODEL_GAIN),--model-gain $(PLOTS_MODEL_GAIN)) \
	    $(if $(PLOTS_MODEL_POWER),--model-power $(PLOTS_MODEL_POWER)) \
	    $(foreach model,$(PLOTS_MODEL_CORNERS),--model-corner $(model)) \
	    $(if $(PLOTS_COMPRESSION),--compression $(PLOTS_COMPRESSION)) \
	    $(if $(PLOTS_LO_DRIVE),--lo-drive $(PLOTS_LO_DRIVE)) $(PLOTS_FLAGS)
