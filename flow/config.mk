SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(SEQUENCER_FLOW)/../rtl/sequencer.sv)
export SDC_FILE           = $(SEQUENCER_FLOW)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow guesses the period for ABC from the SDC and would read 40 ns as 40 ps.
export ABC_CLOCK_PERIOD_IN_PS = 40000
export ABC_AREA               = 1

# CORNERS
# The slow Liberty is the nearest below the core supply's 1.62 V floor at -40 C, the project's
# ss_cold. The fast one is the kit's fastest (1.95 V, -40 C).
SEQUENCER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 126 125.12
export CORE_AREA     = 5.52 5.44 120.52 119.68
export PLACE_DENSITY = 0.55

# One free site on each side of every cell eases pin access, which halves the detailed
# router's first-pass violations.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING REPAIR
# Port delays count from the mean clock arrival, which exists only once the tree is built, so
# the CTS stage repairs timing in its own hook after reading the SDC again. The hook finds the
# SDC under its own name because the CTS stage unsets SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# RUN
export NUM_CORES ?= 3
