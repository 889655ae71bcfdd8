export DESIGN_NAME = seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SEQ_HOME)/rtl/seq.sv $(SEQ_HOME)/rtl/trim_search.sv
export SDC_FILE      = $(SEQ_HOME)/flow/seq/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
# ss at 100 C and 1.60 V, ff at -40 C and 1.95 V bracket the supply and temperature ranges
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

export OR_SEED = 7
