export DESIGN_NAME = duty_gen
export PLATFORM    = sky130hd

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LOGIC_DIR)/../rtl/duty_gen.sv
export SDC_FILE      = $(LOGIC_DIR)/duty_gen.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# ss at 1.60 V and 100 C, ff at 1.95 V and -40 C: the kit's nearest views
# outside the product's 1.7 to 1.9 V and -40 to 85 C.
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# The kit's half adders make a slow ripple of the slot and count compare.
export ADDER_MAP_FILE :=
