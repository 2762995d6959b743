# The logic's unit benches in Icarus and its synthesis in Yosys: a failed check, a Yosys error or
# warning, or a latch fails.
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
OUT      := ../../build/rtl
RTL      := ../../rtl
SOURCES  := $(RTL)/zq_cnt.sv $(RTL)/zq_fsm.sv $(RTL)/zq_top.sv
UNITS    := prbs7 ser16to8 deser regs train gate_edges phy_slice
BLOCKS   := prbs7 ser16to8 deser regs train gate_edges
LANE     := $(addprefix $(RTL)/,dq_lane.sv ser16to8.sv deser.sv prbs7.sv)
CTL      := $(addprefix $(RTL)/,byte_ctl.sv train.sv gate_edges.sv ser16to8.sv)
SLICE    := $(RTL)/phy_slice.sv $(RTL)/dq_lane.sv $(RTL)/byte_ctl.sv $(addprefix $(RTL)/,train.sv regs.sv \
              prbs7.sv ser16to8.sv deser.sv gate_edges.sv zq_top.sv zq_fsm.sv zq_cnt.sv)
MODEL    := $(addprefix ../../model/,model_param.sv rd_dram.sv rd_dqs.sv rd_slicer.sv rd_demux.sv)
RD_MODEL := ../../tests/cases/rd_model/ss_cold.txt
LATCHES  := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*
PLATFORM := $(FLOW_HOME)/platforms/asap7

.PHONY: all units synth map libs $(UNITS:%=unit-%) $(BLOCKS:%=synth-%) map-dq_lane map-byte_ctl map-phy_slice
all: $(OUT)/zq_unit.vvp units synth map
	$(VVP) -n $(OUT)/zq_unit.vvp

$(OUT)/zq_unit.vvp: zq_unit_tb.sv check.svh $(SOURCES)
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ zq_unit_tb.sv $(SOURCES)

# unit benches; phy_slice's trains byte 0 on the read model at the parameters of RD_MODEL
units: $(UNITS:%=unit-%)

$(filter-out unit-phy_slice,$(UNITS:%=unit-%)): unit-%: $(OUT)/%_unit.vvp
	$(VVP) -n $<

unit-phy_slice: $(OUT)/phy_slice_unit.vvp
	$(VVP) -n $< +rd_model=$(RD_MODEL)

$(OUT)/%_unit.vvp: %_tb.sv $(RTL)/%.sv check.svh
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ $(filter %.sv,$^)

$(OUT)/train_unit.vvp: train_tb.sv $(RTL)/train.sv $(RTL)/prbs7.sv check.svh
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ $(filter %.sv,$^)

$(OUT)/phy_slice_unit.vvp: phy_slice_tb.sv $(SLICE) $(MODEL) check.svh
	mkdir -p $(OUT)
	$(IVERILOG) -g2012 -o $@ $(MODEL) $(filter-out $(MODEL),$(filter %.sv,$^))

# synthesis of each data-path block alone; the log and the cell count are kept in $(OUT)
synth: $(BLOCKS:%=synth-%)

$(BLOCKS:%=synth-%): synth-%: $(RTL)/%.sv
	@command -v $(YOSYS) >/dev/null || { echo "synth-$*: $(YOSYS) is not installed"; exit 1; }
	mkdir -p $(OUT)
	$(YOSYS) -q -e '.*' -l $(OUT)/$*.yosys.log \
	  -p 'read_slang $<; synth -top $*; select -assert-none $(LATCHES); tee -q -o $(OUT)/$*.stat stat'
	@grep -E '^ +[0-9]+ +cells$$' $(OUT)/$*.stat | head -1 | sed 's/^ */synth-$*: no latch, /'

# The slice's levels on the kit's slow libraries, copied into $(OUT)/lib at each run. Each prints its
# cells against its budget, and a level over budget does not fail.
map: map-dq_lane map-byte_ctl map-phy_slice

libs:
	@command -v $(YOSYS) >/dev/null || { echo "map: $(YOSYS) is not installed"; exit 1; }
	@test -f $(PLATFORM)/config.mk || { echo "map: no platform config $(PLATFORM)/config.mk"; exit 1; }
	rm -rf $(OUT)/lib
	mkdir -p $(OUT)/lib
	@set -e; list=$$(MAKEFLAGS= $(MAKE) -s --no-print-directory -f wc_libs.mk PLATFORM_DIR=$(PLATFORM) print); \
	  files=$$(echo "$$list" | head -1); seq=$$(echo "$$list" | tail -1); \
	  echo "$$files" | grep -q "$$(basename $$seq)" || { echo "map: $$seq is not in the slow list"; exit 1; }; \
	  test $$(echo $$files | wc -w) -eq 5 || { echo "map: the slow list has not five files: $$files"; exit 1; }; \
	  for f in $$files; do \
	    test -f $$f || { echo "map: missing library $$f"; exit 1; }; \
	    case $$f in *.gz) gunzip -c $$f > $(OUT)/lib/$$(basename $$f .gz) ;; *) cp $$f $(OUT)/lib/ ;; esac; \
	  done

map-dq_lane: libs
	./map_cells.sh dq_lane 2000 $(OUT) $(OUT)/lib $(LANE)

map-byte_ctl: libs
	./map_cells.sh byte_ctl 4500 $(OUT) $(OUT)/lib $(CTL)

map-phy_slice: libs
	./map_cells.sh phy_slice 3000 $(OUT) $(OUT)/lib --blackboxed-module dq_lane --blackboxed-module byte_ctl $(SLICE)
