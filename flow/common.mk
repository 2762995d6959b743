# Settings every level shares: synthesis at WC, repair and timing at the slow and fast corners

export PLATFORM           = asap7
export SYNTH_HDL_FRONTEND = slang
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES) $(ADDITIONAL_FAST_LIBS)

export LOFZQ_CLOCKS          := $(LOFZQ_FLOW)/clocks.tcl
export ABC_CLOCK_PERIOD_IN_PS := $(shell sed -n 's/^set ck1g_period *//p' $(LOFZQ_CLOCKS))

export HOLD_SLACK_MARGIN  = 20
