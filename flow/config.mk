# phy_slice: the slice's logic, its sixteen dq_lane and two byte_ctl macros placed in the centre block

export DESIGN_NAME     = phy_slice
export DESIGN_NICKNAME = phy_slice
export BLOCKS          = dq_lane byte_ctl
LOFZQ_FLOW            := $(abspath $(dir $(DESIGN_CONFIG)))
RTL                   := $(abspath $(LOFZQ_FLOW)/../rtl)
include $(LOFZQ_FLOW)/common.mk

export VERILOG_FILES = $(addprefix $(RTL)/,phy_slice.sv regs.sv zq_top.sv zq_fsm.sv zq_cnt.sv dq_lane.sv \
                         byte_ctl.sv)
export SDC_FILE      = $(LOFZQ_FLOW)/constraint.sdc

# the centre block of the byte's floorplan: 80 um from the die edge (x) by 120 um along it (y)
export DIE_AREA  = 0 0 80 120
export CORE_AREA = 2.16 2.16 77.76 117.72

export MAX_ROUTING_LAYER   = M7
export MACRO_PLACEMENT_TCL = $(LOFZQ_FLOW)/macros.tcl
export IO_CONSTRAINTS      = $(LOFZQ_FLOW)/pins.tcl
export MACRO_PLACE_HALO    = 1 1
export MACRO_ROWS_HALO_X   = 1
export MACRO_ROWS_HALO_Y   = 1
export PLACE_DENSITY       = 0.60
