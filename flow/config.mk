# pa_ctrl on sky130hd

export DESIGN_NAME     = pa_ctrl
export DESIGN_NICKNAME = pa_ctrl
export PLATFORM        = sky130hd

# Sources
ARBRIX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(ARBRIX_ROOT)/rtl/pa_ctrl.sv
export SDC_FILE           = $(ARBRIX_ROOT)/flow/pa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# VLOG spans 1.50 to 1.85 V over -40 to 85 C. The slow corner sits under the lowest rail, and at
# 1.40 V the cold library is slower than the 100 C one in 413 of its 414 cells, so it covers the
# hot end too. The fast corner sits above the highest rail, cold, where the flops and clock
# buffers are faster than at 100 C.
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core holds a few dozen flops, and is kept wide enough for one met4 and one met5 strap.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Ports
# Every pin meets a receiver or a kit buffer right beside the block, so the flow adds no port
# buffers. That takes about 0.7 ns off the carrier's path to drive and dummy.
export DONT_BUFFER_PORTS = 1
