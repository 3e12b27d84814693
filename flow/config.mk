# Midrac logic flow settings

# Locate the project from this file
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# Name the design and the kit
export DESIGN_NAME = midrac_logic
export PLATFORM    = sky130hd

# Take every module in rtl/ but the cosimulation wrapper
export VERILOG_FILES = $(sort $(filter-out %/midrac_logic_cosim.sv,$(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/midrac_logic.sdc

# Time and repair at the slow and fast corners
# Slow is 1.60 V at 100 C, just beyond the converter's 1.62 V and 85 C. Fast is 1.95 V at
# -40 C, the kit's fastest view: it has none at the converter's 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Size the core for about a hundred cells
export CORE_UTILIZATION = 40

# Fix the router's seed and the threads
export OR_SEED = 42
export NUM_CORES = 2
