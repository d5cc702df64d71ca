DEMITRA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DEMITRA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(DEMITRA_FLOW)/../rtl/sar_logic.sv)
export SDC_FILE = $(DEMITRA_FLOW)/constraint.sdc

# CORNERS
# Repair sees the slow and the fast corner together. The DAC lines' paths are a flip-flop's
# clock-to-Q, which is slower at -40 C than at 100 C at 1.60 V, so the slow corner is the cold one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DEMITRA_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(DEMITRA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The stock tree of clkbuf_16 cells took 92 of the 179 uW at the typical corner.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_8
