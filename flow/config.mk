export DESIGN_NAME = bodsegdac_logic
export DESIGN_NICKNAME = bodsegdac
export PLATFORM = sky130hd

# The flow runs make in $FLOW_HOME, so DESIGN_CONFIG must be an absolute path, as run.py gives it.
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/bodsegdac_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Read through slang, as rtl/synth.tcl reads it for the benches' gate netlist, so both elaborate the RTL alike.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs both. ss_n40C_1v60 is the slower of the kit's two ss views at 1.6 V, next to the 1.62 V floor
# of VDDD, and ff_n40C_1v95 is the customary hold view, at the highest supply that the kit characterises.
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# RUN TIME
export NUM_CORES = 2
