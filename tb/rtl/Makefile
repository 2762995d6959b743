# The logic's unit bench: zq_fsm and zq_cnt in Icarus, self-checking (exits non-zero on any failed check).
IVERILOG ?= iverilog
VVP      ?= vvp
OUT      := ../../build/rtl
SOURCES  := ../../rtl/zq_cnt.sv ../../rtl/zq_fsm.sv ../../rtl/zq_top.sv

.PHONY: all
all: $(OUT)/zq_unit.vvp
	$(VVP) -n $(OUT)/zq_unit.vvp

$(OUT)/zq_unit.vvp: zq_unit_tb.sv $(SOURCES)
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ zq_unit_tb.sv $(SOURCES)
