# sar_cal on sky130hd

export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(HUNPEAK_ROOT)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HUNPEAK_ROOT)/flow/constraint.sdc
export HUNPEAK_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Repair at the slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HUNPEAK_ROOT)/flow/post_cts.tcl
