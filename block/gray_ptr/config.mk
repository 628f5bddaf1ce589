export DESIGN_NAME = gray_ptr
export PLATFORM    = sky130hd

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

export VERILOG_FILES = $(BLOCK_DIR)/gray_ptr.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# the faster clock, rclk, as the flow cannot read a period set through a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 4000

# our cells, typical corner only
export ADDITIONAL_LEFS = $(wildcard $(PROJECT_DIR)/build/lef/ux_*.lef)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/build/lib/uxsyncflop__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(PROJECT_DIR)/build/gds/ux_*.gds)

# Synthesis and the repair steps must never pick our cells on their own. The RTL
# instantiates each one where it is wanted.
export DONT_USE_CELLS += $(notdir $(basename $(ADDITIONAL_LEFS)))

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL       = $(BLOCK_DIR)/cts.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

export OR_SEED = 1
