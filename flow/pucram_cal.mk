# pucram_cal through the kit's stock OpenROAD flow (ORFS, sky130hd); scripts/flow.sh sets
# PUCRAM_ROOT and WORK_HOME and runs $(FLOW_HOME)/Makefile with this file as DESIGN_CONFIG.
export DESIGN_NAME     = pucram_cal
export DESIGN_NICKNAME = pucram_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PUCRAM_ROOT)/rtl/pucram_cal.sv
export SDC_FILE           = $(PUCRAM_ROOT)/flow/pucram_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners of the kit's hd Liberty: timed and repaired at both
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1
