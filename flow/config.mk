# phy_slice: the slice's logic, its sixteen dq_lane and two byte_ctl macros placed in the centre block

export DESIGN_NAME     = phy_slice
export DESIGN_NICKNAME = phy_slice
export BLOCKS          = dq_lane byte_ctl
LOFZQ_FLOW            := $(abspath $(dir $(DESIGN_CONFIG)))
RTL                   := $(abspath $(LOFZQ_FLOW)/../rtl)
include $(LOFZQ_FLOW)/common.mk

# The macros come from their Liberty views alone. Read from source as black boxes, byte_ctl would carry
# its parameters onto a cell that has none.
export VERILOG_FILES = $(addprefix $(RTL)/,phy_slice.sv regs.sv zq_top.sv zq_fsm.sv zq_cnt.sv)
export SDC_FILE      = $(LOFZQ_FLOW)/constraint.sdc

# The centre block of the byte's floorplan is 120 um along the edge (y). Its 80 um from the die edge (x)
# do not hold the macros with the channels the power grid needs between them, which take 114 um.
export DIE_AREA  = 0 0 114 120
export CORE_AREA = 2.16 2.16 111.78 117.72

export MAX_ROUTING_LAYER   = M7
export MACRO_PLACEMENT_TCL = $(LOFZQ_FLOW)/macros.tcl
export IO_CONSTRAINTS      = $(LOFZQ_FLOW)/pins.tcl
export MACRO_PLACE_HALO    = 1 1
export MACRO_ROWS_HALO_X   = 1
export MACRO_ROWS_HALO_Y   = 1
export PLACE_DENSITY       = 0.60

# Only the inputs are buffered: a buffer on output clk_w made the clock tree skip the word clock.
export BUFFER_PORTS_ARGS   = -inputs
