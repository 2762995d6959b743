# byte_ctl: one byte's control, placed and routed once for the two instances of phy_slice

export DESIGN_NAME     = byte_ctl
export DESIGN_NICKNAME = phy_slice_byte_ctl
LOFZQ_FLOW            := $(abspath $(dir $(DESIGN_CONFIG))..)
RTL                   := $(abspath $(LOFZQ_FLOW)/../rtl)
include $(LOFZQ_FLOW)/common.mk

export VERILOG_FILES = $(addprefix $(RTL)/,byte_ctl.sv train.sv gate_edges.sv ser16to8.sv)
export SDC_FILE      = $(LOFZQ_FLOW)/byte_ctl/constraint.sdc

export DIE_AREA  = 0 0 41.04 40.5
export CORE_AREA = 0.756 0.756 40.284 39.744

export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5
export IO_PLACER_H       = M2 M4
export IO_PLACER_V       = M3 M5
export PLACE_DENSITY     = 0.65
