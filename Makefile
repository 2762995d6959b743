# Lofzq: DQ/DQS slice of an LPDDR5-style PHY at 8 Gb/s per pin on ASAP7.
# Every simulation target runs one bench of signoff/lofzq.toml at one corner through `signoff sim`,
# which supplies the kit's models, the temperature and the corner's parameters.
#
#   make                           this table
#   make env                       the Python environment build/venv from requirements.txt (every target below
#                                  builds it first when it is missing)
#   make test                      the project's own tests (measurement code, logic unit benches, synthesis)
#   make lane CORNER=ss TEMP=110   PRBS7 through the transistor write path, channel and read path
#   make zq RZQ=240                ZQ calibration on the transistor comparator; prints both codes
#   make zq RZQ=open               the same with RZQ open: the open flag, when it was raised, the codes kept
#   make blocks CORNER=tt          the leaf blocks' decks at one corner (but those of delay and zqmodel)
#   make delay CORNER=tt           the delay line's deck alone (DQS delay step and range)
#   make zqmodel CORNER=tt         ZQ on the real-number model (legs, comparator and its inputs measured at the
#                                  corner; 32 calibrations with 15 aggressors, +-6 mV offset), driver at the codes
#   make offset CORNER=tt          comparator offset over 16 fixed mismatch seeds
#   make logic                     the logic in Icarus around the ZQ model and an ideal comparator, and the
#                                  reset test (tt only: the model's parameters from the decks at tt)
#   make flow                      the slice's logic through the kit's stock flow in build/flow (not finished: the top stops in global routing)
#                                  runs it (NUM_CORES=4), its figures, and doc/img/phy_slice_layout.png
#   make plots                     the committed PNGs in doc/img from fresh runs; every plot's title names its run
#                                  by bench, corner and this tree's commit (PLOT_COMMIT=<hash> names another)
#   make floorplan                 the byte's floorplan and long nets: doc/img/floorplan.png (no run)
#   make model-eye                 the write model at full width at ss_hot (bench blocks' model part alone):
#                                  doc/img/model_write_eye_ss_hot.png
#   make training-plot             read training on the read path's model at tt (bench blocks' part rdmargin
#                                  alone): doc/img/training_trace_tt.png, the pass window per bit and the codes
#   make wireload X=2              the wire loads and long nets at X times their estimate (X=2 is corner
#                                  ss_wire2) against 1: margins at ss_hot, write energy at tt, one table of
#                                  both (long: four lane runs); WIRELOAD_BENCHES=delay runs a part of it
#   make ssn AGGR=15 CORNER=tt     the write model at full width and the ZQ model against the count (0..AGGR) and
#                                  pattern (PRBS7, bursts of 1..60 ones and zeros) of switching aggressors
#                                  (bench blocks' part ssn, about 15 CPU-min): one table, doc/img/ssn.png at tt
#   make datasheet RUN=<commit> SSN_RUNS='build/ssn/tt@<commit> ...' WIRELOAD_RUN=build/wireload/X2@<commit>
#                                  doc/datasheet.md from the last signoff run (build/signoff/lofzq) and the sweeps'
#                                  results (SSN_RUNS=none or WIRELOAD_RUN=none leaves a sweep out)
#   make signoff                   the whole sign-off run (as CI does; about 100 minutes on 8 cores, set by the transistor zq run)

SHELL      := /bin/bash
CONFIG     := signoff/lofzq.toml
CORNER     ?= tt
TEMP       ?=
RZQ        ?= 240
OUT        := build/signoff
X          ?= 2
AGGR       ?= 15
WIRELOAD_BENCHES ?= lane blocks delay zqmodel offset
PLOT_COMMIT ?=
plot_commit = $(if $(PLOT_COMMIT),--commit $(PLOT_COMMIT))
WIRELOAD_CORES   ?= 2

# Python environment
# build/venv, built from PYTHON_EXE. Python and signoff run with its bin first on PATH, so that the benches,
# which signoff starts as `python3 ...`, run in it too (signoff runs on its own interpreter).
PYTHON_EXE := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV       := build/venv
in_env     := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
PYTHON     := $(in_env) python3
SIGNOFF    := $(in_env) signoff

# A corner is named as the locked file names it (tt, ss_hot, ss_cold, ff_cold, ss_wire2), or by process
# and temperature: ss with TEMP=110 is ss_hot, ss with TEMP=0 ss_cold, ff with TEMP=0 ff_cold.
corner = $(strip $(if $(filter tt ss_hot ss_cold ff_cold ss_wire2,$(CORNER)),$(CORNER),\
         $(if $(filter ss,$(CORNER)),$(if $(filter 0,$(TEMP)),ss_cold,$(if $(filter 110,$(TEMP)),ss_hot,bad)),\
         $(if $(filter ff,$(CORNER)),$(if $(filter 0,$(TEMP)),ff_cold,bad),\
         $(if $(filter tt,$(CORNER)),tt,bad)))))

.PHONY: help env test lane zq blocks delay zqmodel offset logic flow plots floorplan model-eye training-plot signoff ssn wireload datasheet check-corner

# a bare `make`: the command table above
help:
	@sed -n '/^#/!q; s/^# \{0,1\}//p' $(firstword $(MAKEFILE_LIST))

# The copy of requirements.txt marks the environment as built from that list; a changed list rebuilds it.
env: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	[ -x $(VENV)/bin/python3 ] || $(PYTHON_EXE) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_CACHE_DIR=1 $(VENV)/bin/python3 -m pip install -q -r requirements.txt
	cp requirements.txt $@

check-corner:
	@if [ "$(corner)" = bad ]; then \
	  echo "no locked corner is CORNER=$(CORNER) TEMP=$(TEMP): use tt, ss_hot (ss 110), ss_cold (ss 0), ff_cold (ff 0) or ss_wire2"; exit 2; fi
	@if [ -n "$(TEMP)" ] && [ "$(CORNER)" = tt ] && [ "$(TEMP)" != 25 ]; then \
	  echo "the typical corner is at 25 C only"; exit 2; fi

test: env
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C tb/rtl

# a lane alone: its three runs side by side (under signoff run they go one after another)
lane: env check-corner
	LANE_WORKERS=3 $(SIGNOFF) sim $(CONFIG) lane --corner $(corner) --out $(OUT)/make-lane-$(corner)

zq: env
	ZQ_RZQ=$(RZQ) $(SIGNOFF) sim $(CONFIG) zq --corner tt --out $(OUT)/make-zq-$(RZQ)

blocks: env check-corner
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(corner) --out $(OUT)/make-blocks-$(corner)

delay: env check-corner
	$(SIGNOFF) sim $(CONFIG) delay --corner $(corner) --out $(OUT)/make-delay-$(corner)

zqmodel: env check-corner
	$(SIGNOFF) sim $(CONFIG) zqmodel --corner $(corner) --out $(OUT)/make-zqmodel-$(corner)

offset: env check-corner
	$(SIGNOFF) sim $(CONFIG) offset --corner $(corner) --out $(OUT)/make-offset-$(corner)

logic: env
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out $(OUT)/make-logic

# Bench flow's run in build/flow (flow/run.sh through tb/flow.py), then the routed top's plot from it.
flow: env
	$(PYTHON) tb/flow.py build/flow
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) tb/plot_layout.py build/flow --out doc/img/phy_slice_layout.png $(plot_commit)

# The committed PNGs of doc/img from fresh runs at tt: the lane (channel loss and pulse, write eye) and
# the transistor ZQ loop with RZQ 240 ohm and with the pin open; and the floorplan, which needs no run.
plots: env floorplan
	$(MAKE) lane CORNER=tt
	$(MAKE) zq RZQ=240
	$(MAKE) zq RZQ=open
	$(PYTHON) tb/plot_channel.py $(OUT)/make-lane-tt/spec/lane/tt/check_chan3 $(plot_commit)
	$(PYTHON) tb/plot_eye.py $(OUT)/make-lane-tt/spec/lane/tt/lane_eye $(plot_commit)
	$(PYTHON) tb/plot_zq.py $(OUT)/make-zq-240/spec/zq/tt/zq/zq_steps.txt $(OUT)/make-zq-open/spec/zq/tt/zq_open/zq_steps.txt \
	  $(plot_commit)

floorplan: env
	$(PYTHON) doc/floorplan.py

# The write model's eye at full width (sixteen lanes, PRBS7 each, 15 aggressors about every victim) at ss_hot:
# bench blocks with BLOCKS=wrmodel runs the three decks that the model is measured from and the model alone.
model-eye: env
	BLOCKS=wrmodel $(SIGNOFF) sim $(CONFIG) blocks --corner ss_hot --out $(OUT)/make-model-eye-ss_hot
	$(PYTHON) tb/plot_model_eye.py $(OUT)/make-model-eye-ss_hot/spec/blocks/ss_hot/wrmodel $(plot_commit)

# Read training on the model at tt (cases gate_p1 and gate_p6, tb/blocks/read_margin.py) and the trace of
# gate_p1: each bit's passing codes, the model's window and the trained code. signoff sim exits non-zero here
# (the write model's rows are not run, and the stretch row read_margin misses at tt), so its status is not
# taken; the plot reads the run's own log and parameters, which signoff empties first, and fails without them.
training-plot: env
	-BLOCKS=rdmargin $(SIGNOFF) sim $(CONFIG) blocks --corner tt --out $(OUT)/make-training-plot
	$(PYTHON) tb/plot_training.py $(OUT)/make-training-plot/spec/blocks/tt/rdmargin --case gate_p1 \
	  --out doc/img/training_trace_tt.png $(plot_commit)

signoff: env
	$(SIGNOFF) run $(CONFIG)

# The local wire loads and the long nets (spice/wire.sp) at X times their estimate: the margins at ss_hot and
# the write energy at tt, each at wire_x 1 and X through --at, in build/wireload/X<X>/, then one table of
# both (tb/wireload.py). Bench blocks runs its write model alone (BLOCKS=wrmodel) in a folder of its own,
# because BLOCKS would leave the delay bench with no deck. The lane skips its bench models' checks and keeps
# its read run, whose idle read line the write energy counts. WIRELOAD_CORES runs go at a time, and each
# lane plays two of its runs side by side.
# signoff sim exits 1 when a row misses its limit, which a heavier wire load may do, so status 1 goes on to
# the table. A run that failed leaves its rows without values, and the table stops on any figure missing.
# Any other status (2: signoff could not run) stops here.
WIRELOAD  = build/wireload/X$(X)
wl_blocks = $(filter blocks,$(WIRELOAD_BENCHES))
wl_others = $(filter-out blocks,$(WIRELOAD_BENCHES))
wl_sim    = $(SIGNOFF) sim $(CONFIG) -j $(WIRELOAD_CORES) --at wire_x=1,$(X)
wl_lane   = LANE_PARTS=codes,lane LANE_WORKERS=2

wireload: env
	@if ! [[ "$(X)" =~ ^[0-9]+(\.[0-9]+)?$$ ]] || [[ "$(X)" =~ ^0*1(\.0*)?$$ ]]; then \
	  echo "make wireload: X=$(X): give a wire-load multiple other than 1, e.g. X=2"; exit 2; fi
	@if [ -z "$(strip $(WIRELOAD_BENCHES))" ]; then echo "make wireload: WIRELOAD_BENCHES is empty"; exit 2; fi
	rm -rf $(WIRELOAD)
	$(if $(wl_others),$(wl_lane) $(wl_sim) $(wl_others) --corner ss_hot --out $(WIRELOAD)/ss_hot || [ $$? = 1 ])
	$(if $(wl_blocks),BLOCKS=wrmodel $(wl_sim) blocks --corner ss_hot --out $(WIRELOAD)/blocks || [ $$? = 1 ])
	$(if $(filter lane,$(WIRELOAD_BENCHES)),$(wl_lane) $(wl_sim) lane --corner tt --out $(WIRELOAD)/tt || [ $$? = 1 ])
	$(PYTHON) tb/wireload.py --x $(X) --benches "$(strip $(WIRELOAD_BENCHES))" \
	  $(if $(wl_others),$(WIRELOAD)/ss_hot) $(if $(wl_blocks),$(WIRELOAD)/blocks) \
	  $(if $(filter lane,$(WIRELOAD_BENCHES)),$(WIRELOAD)/tt)

# The write eye and the ZQ codes against switching aggressors (tb/blocks/ssn.py says the grid) in build/ssn/,
# then their table and plot (tb/plot_ssn.py): doc/img/ssn.png at tt, build/ssn/ssn_CORNER.png at the other
# corners. signoff sim exits 1 here, because the part judges none of bench blocks' rows, so status 1 goes on
# to the table; a part that failed leaves no results, or a failed ZQ point in them, and the table script fails.
ssn_dir = build/ssn/$(corner)
ssn_png = $(if $(filter tt,$(corner)),doc/img/ssn.png,build/ssn/ssn_$(corner).png)

ssn: env check-corner
	@if ! [[ "$(AGGR)" =~ ^[0-9]+$$ ]] || [ "$(AGGR)" -lt 1 ] || [ "$(AGGR)" -gt 15 ]; then \
	  echo "make ssn: AGGR=$(AGGR): give a count of aggressors from 1 to 15"; exit 2; fi
	BLOCKS=ssn SSN_AGGR=$(AGGR) $(SIGNOFF) sim $(CONFIG) blocks --corner $(corner) --out $(ssn_dir) || [ $$? = 1 ]
	$(PYTHON) tb/plot_ssn.py $(ssn_dir)/spec/blocks/$(corner)/ssn --out $(ssn_png) $(plot_commit)

# doc/datasheet.md from the last signoff run's folder (REPORT) and the sweeps' results (doc/datasheet.py).
# RUN names the commit that the signoff run was made on: git is asked to show that the run's hashed inputs
# are that commit's files. SSN_RUNS and WIRELOAD_RUN name each sweep's folder and its run's commit as FOLDER@COMMIT,
# or none to leave that sweep out; a folder, file or figure missing stops it with no datasheet written.
# The flow's rows and levels come from the same run's bench flow, beside doc/img/phy_slice_layout.png.
RUN          ?=
REPORT       ?= $(OUT)/lofzq
SSN_RUNS     ?=
WIRELOAD_RUN ?=

datasheet: env
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --report $(REPORT) --ssn "$(SSN_RUNS)" --wireload "$(WIRELOAD_RUN)" \
	  --out doc/datasheet.md
