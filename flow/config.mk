# ORFS configuration of the sequencer on sky130hd

export DESIGN_NAME = zapthermo_sequencer
export PLATFORM    = sky130hd

export SEQUENCER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export SEQUENCER_SDC      := $(SEQUENCER_FLOW_DIR)/constraint.sdc

export VERILOG_FILES      = $(SEQUENCER_FLOW_DIR)/../rtl/zapthermo_sequencer.sv \
                            $(SEQUENCER_FLOW_DIR)/../rtl/zapthermo_clock_gate.sv
export SDC_FILE           = $(SEQUENCER_SDC)
export SYNTH_HDL_FRONTEND = slang

# Corners
SKY130_HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# The port delays follow the built tree, so the flow's own repair after CTS is
# skipped and post_cts.tcl repairs once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW_DIR)/post_cts.tcl
