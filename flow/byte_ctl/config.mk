# byte_ctl: one byte's control, placed and routed once for the two instances of phy_slice

export DESIGN_NAME     = byte_ctl
export DESIGN_NICKNAME = phy_slice_byte_ctl
LOFZQ_FLOW            := $(abspath $(dir $(DESIGN_CONFIG))..)
RTL                   := $(abspath $(LOFZQ_FLOW)/../rtl)
include $(LOFZQ_FLOW)/common.mk

export VERILOG_FILES = $(addprefix $(RTL)/,byte_ctl.sv train.sv gate_edges.sv ser16to8.sv)
export SDC_FILE      = $(LOFZQ_FLOW)/byte_ctl/constraint.sdc

# Tall, to stand beside a byte's two lane rows in the top. The core keeps 0.756 um from the die edge,
# so the pins clear the power ring.
export DIE_AREA  = 0 0 21.6 40.5
export CORE_AREA = 0.756 0.756 20.844 39.744

export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5
export IO_PLACER_H       = M4
export IO_PLACER_V       = M3 M5
export PLACE_DENSITY     = 0.70
