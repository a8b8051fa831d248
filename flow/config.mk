# mix_logic on sky130hd

export DESIGN_NAME     = mix_logic
export DESIGN_NICKNAME = mix_logic
export PLATFORM        = sky130hd

# Take the sources from the project root, where the flow is started
LOGIC_ROOT ?= .

export VERILOG_FILES = $(LOGIC_ROOT)/rtl/mix_logic.sv $(LOGIC_ROOT)/rtl/mix_seq.sv
export SDC_FILE      = $(LOGIC_ROOT)/flow/mix_logic.sdc
export LOGIC_SDC     = $(LOGIC_ROOT)/flow/mix_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Size the die for both supply straps
# The platform's met4 and met5 pitches (27.14 and 27.2 um) put the VDD straps
# about 27 um from the core's corner, so a smaller core loses VDD on both layers.
export DIE_AREA  = 0 0 35 35
export CORE_AREA = 2.76 2.72 32.2 32.64
export PLACE_DENSITY = 0.4
export NUM_CORES = 2

# Keep the boundary cells and the pins as drawn
export PRE_FLOORPLAN_TCL = $(LOGIC_ROOT)/flow/dont_touch.tcl
export IO_CONSTRAINTS    = $(LOGIC_ROOT)/flow/pins.tcl
export DONT_BUFFER_PORTS = 1

# Repair both Liberty corners that bracket the supply
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl
