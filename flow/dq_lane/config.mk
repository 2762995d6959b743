# dq_lane: one DQ lane, placed and routed once for the sixteen instances of phy_slice

export DESIGN_NAME     = dq_lane
export DESIGN_NICKNAME = phy_slice_dq_lane
LOFZQ_FLOW            := $(abspath $(dir $(DESIGN_CONFIG))..)
RTL                   := $(abspath $(LOFZQ_FLOW)/../rtl)
include $(LOFZQ_FLOW)/common.mk

export VERILOG_FILES = $(addprefix $(RTL)/,dq_lane.sv ser16to8.sv deser.sv prbs7.sv)
export SDC_FILE      = $(LOFZQ_FLOW)/dq_lane/constraint.sdc

# Four lanes side by side span the top's width. The core keeps 0.756 um from the die edge, so the
# pins clear the power ring.
export DIE_AREA  = 0 0 17.28 21.6
export CORE_AREA = 0.756 0.756 16.524 20.844

export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5
export IO_PLACER_H       = M4
export IO_PLACER_V       = M3 M5
export PLACE_DENSITY     = 0.70
