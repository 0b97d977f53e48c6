#------------------------------------------------------------------------------
# config.mk    ORFS design configuration of sar_ctrl on sky130hd
#------------------------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR    := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

# slang is the front end of rtl/synth.tcl too
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# Views nearest the converter's ss_cold (-40 C, 1.7 V) and ff_hot (85 C,
# 1.9 V) corners, each on the far side of its supply
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# About half of the core is filled, and it is wide enough for the kit's
# met4 and met5 power straps
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0

#------------------------------------------------------------------------------
# Timing repair
#------------------------------------------------------------------------------
# The tree is built before the SDC is read again, so that port delays count
# from the registers' clock arrival. Repair then runs in POST_CTS_TCL.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SAR_CTRL_SDC           = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# Left alone, buffer_ports picks a delay cell (clkdlybuf4s15_1), also for the
# comparator clock
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

#------------------------------------------------------------------------------
# Final report
#------------------------------------------------------------------------------
# Both add their figures to 6_report.json
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)/layout_checks.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slacks.tcl

#------------------------------------------------------------------------------
# Seed
#------------------------------------------------------------------------------
export OR_SEED = 42
