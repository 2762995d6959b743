# The logic's unit benches in Icarus, self-checking (each exits non-zero on any failed check): zq_fsm and
# zq_cnt (zq_unit), the data-path blocks prbs7, ser16to8, deser, regs, train, gate_edges (UNIT_unit, from
# UNIT_tb.sv; train's bench also loads prbs7, the lane's checkers around it), and the byte top phy_byte with
# every block under it. Each bench `includes check.svh, its check counter.
# Each data-path block and the byte top are also synthesised in yosys (read_slang; synth -top BLOCK): any
# error, any warning or any latch in the netlist fails the run, as does a missing tool.
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
OUT      := ../../build/rtl
SOURCES  := ../../rtl/zq_cnt.sv ../../rtl/zq_fsm.sv ../../rtl/zq_top.sv
UNITS    := prbs7 ser16to8 deser regs train gate_edges phy_byte
BYTE     := $(addprefix ../../rtl/,phy_byte.sv train.sv regs.sv prbs7.sv ser16to8.sv deser.sv gate_edges.sv \
              zq_top.sv zq_fsm.sv zq_cnt.sv)
LATCHES  := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*

.PHONY: all units synth $(UNITS:%=unit-%) $(UNITS:%=synth-%)
all: $(OUT)/zq_unit.vvp units synth
	$(VVP) -n $(OUT)/zq_unit.vvp

$(OUT)/zq_unit.vvp: zq_unit_tb.sv check.svh $(SOURCES)
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ zq_unit_tb.sv $(SOURCES)

# data-path unit benches
units: $(UNITS:%=unit-%)

$(UNITS:%=unit-%): unit-%: $(OUT)/%_unit.vvp
	$(VVP) -n $<

$(OUT)/%_unit.vvp: %_tb.sv ../../rtl/%.sv check.svh
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ $(filter %.sv,$^)

$(OUT)/train_unit.vvp: train_tb.sv ../../rtl/train.sv ../../rtl/prbs7.sv check.svh
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ $(filter %.sv,$^)

$(OUT)/phy_byte_unit.vvp: phy_byte_tb.sv $(BYTE) check.svh
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ $(filter %.sv,$^)

# synthesis of each data-path block alone; the log and the cell count are kept in $(OUT)
synth: $(UNITS:%=synth-%)

$(UNITS:%=synth-%): synth-%: ../../rtl/%.sv
	@command -v $(YOSYS) >/dev/null || { echo "synth-$*: $(YOSYS) is not installed"; exit 1; }
	mkdir -p $(OUT)
	$(YOSYS) -q -e '.*' -l $(OUT)/$*.yosys.log \
	  -p 'read_slang $(if $(filter phy_byte,$*),$(BYTE),$<); synth -top $*; select -assert-none $(LATCHES); tee -q -o $(OUT)/$*.stat stat'
	@grep -E '^ +[0-9]+ +cells$$' $(OUT)/$*.stat | head -1 | sed 's/^ */synth-$*: no latch, /'
