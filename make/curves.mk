# Datasheet curves on the transistors, outside CI

CURVES_BUILD   := build/curves
CURVES_CORNERS := tt,slow_cold,fast_hot
CURVES_JOBS    := 3
CURVES_POWERS  := -40,-25,-20,-15,-12,-10,-8,-6,-4
CURVES_LO_AMPS := 0.2,0.3,0.4,0.5,0.6
CURVES_COMMIT   = $(shell git describe --always --dirty)
CURVES_MODELS  := $(foreach corner,tt slow_cold fast_hot,--model $(corner)=build/model/power_$(corner).csv)

COMPRESSION_SIM   := signoff sim signoff/moomix.toml gain --corner $(CURVES_CORNERS) \
                     --at prf1=$(CURVES_POWERS) -j $(CURVES_JOBS) --out $(CURVES_BUILD)/compression
LO_DRIVE_SIM      := signoff sim signoff/moomix.toml gain --corner $(CURVES_CORNERS) \
                     --at lo_amp=$(CURVES_LO_AMPS) -j $(CURVES_JOBS) --out $(CURVES_BUILD)/lo_drive
POWER_CORNERS_SIM := signoff sim signoff/moomix.toml power --corner $(CURVES_CORNERS) \
                     -j $(CURVES_JOBS) --out $(CURVES_BUILD)/power

.PHONY: compression lo-drive power-corners curves

# signoff sim exits 1 when a point misses a row's limit, as the gain at -4 dBm or
# the power at fast_hot can, although those rows hold only at -40 dBm and at tt.
# Its status is therefore ignored, and each script refuses a run that wrote no
# data or printed an error, because signoff sim empties its folder first.

# Sweep the gain bench in input power, then the model at the same corners
# The model's parameters are made again, so the comparison always uses the
# core that the transistor runs used.
compression: all
	-$(COMPRESSION_SIM)
	$(MAKE) --no-print-directory model-params
	$(MAKE) --no-print-directory model-power
	python3 tools/compression.py $(CURVES_BUILD)/compression --csv $(CURVES_BUILD)/compression.csv \
	    --record doc/runs/compression.md $(CURVES_MODELS) --command "make compression" \
	    --sweep-command "$(strip $(COMPRESSION_SIM))" --commit "$(CURVES_COMMIT)"

# Sweep the gain bench in LO amplitude
lo-drive: all
	-$(LO_DRIVE_SIM)
	python3 tools/lo_drive.py $(CURVES_BUILD)/lo_drive --csv $(CURVES_BUILD)/lo_drive.csv \
	    --record doc/runs/lo_drive.md --command "make lo-drive" \
	    --sweep-command "$(strip $(LO_DRIVE_SIM))" --commit "$(CURVES_COMMIT)"

# Run the power bench at every corner
power-corners: all
	-$(POWER_CORNERS_SIM)
	python3 tools/power_corners.py $(CURVES_BUILD)/power --csv $(CURVES_BUILD)/power_corners.csv \
	    --record doc/runs/power_corners.md --command "make power-corners" \
	    --sweep-command "$(strip $(POWER_CORNERS_SIM))" --commit "$(CURVES_COMMIT)"

# Run the three in turn, so no more than CURVES_JOBS simulations share the machine
curves:
	$(MAKE) --no-print-directory compression
	$(MAKE) --no-print-directory lo-drive
	$(MAKE) --no-print-directory power-corners
