# Model records, outside CI

MODEL_BUILD   := build/model
MODEL_CORNERS := tt slow_cold fast_hot
comma := ,
space := $(empty) $(empty)

.PHONY: model-params model-power model-frequency transistor-iip3 model-records

# Make each corner's parameters with the model bench
model-params: all
	signoff sim signoff/moomix.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --out $(MODEL_BUILD)/params

# Sweep the model against input power and IF frequency
model-power:
	@for corner in $(MODEL_CORNERS); do \
	    echo "model-power: $$corner"; \
	    python3 model/sweep.py power --out $(MODEL_BUILD)/power_$$corner.csv \
	        --params $(MODEL_BUILD)/params/spec/model/$$corner/model_params.json || exit 1; \
	done

model-frequency:
	@for corner in $(MODEL_CORNERS); do \
	    echo "model-frequency: $$corner"; \
	    python3 model/sweep.py frequency --out $(MODEL_BUILD)/frequency_$$corner.csv \
	        --params $(MODEL_BUILD)/params/spec/model/$$corner/model_params.json || exit 1; \
	done

# Two-tone points on the transistors at -30 and -25 dBm a tone
transistor-iip3: all
	signoff sim signoff/moomix.toml iip3 --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --out $(MODEL_BUILD)/iip3_30
	signoff sim signoff/moomix.toml iip3 --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --at prf1=-25 --at prf2=-25 --out $(MODEL_BUILD)/iip3_25

model-records: model-params model-power model-frequency transistor-iip3
