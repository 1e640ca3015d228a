export DESIGN_NAME     = pa_test_seq
export DESIGN_NICKNAME = pa_test_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/pa_test_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Slow is the kit's hot corner at 1.60 V and fast the cold corner at 1.95 V,
# the nearest views to the macro's 1.62 V and 1.98 V supply ends.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The die spans two met5 strap pitches so that the stock grid has stripes
# to reach. The logic takes less than half of it.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45

export NUM_CORES = 2
