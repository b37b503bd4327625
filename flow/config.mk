export DESIGN_NAME = coiboot_sar
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(COIBOOT_ROOT)/rtl/coiboot_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COIBOOT_ROOT)/flow/coiboot_sar.sdc

# TIMING CORNERS
# No Liberty file reaches 1.6 V at 110 C, or 1.98 V. ss at 1.40 V and 100 C is
# slower than both ss files at 1.60 V (-40 and 100 C) on about 95 % of their
# table points, because 200 mV below the supply floor outweighs the last 10 C.
# ff at 1.95 V and -40 C has the faster registers of the two ff files at 1.95 V,
# and the 5 % early derate covers the 30 mV up to 1.98 V. Neither file is the
# extreme on every arc.
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOOR PLAN AND REPAIR
export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1

# The stock final report keeps only the worst slack over both corners.
export POST_FINAL_REPORT_TCL = $(COIBOOT_ROOT)/flow/corners.tcl
