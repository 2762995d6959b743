# Lofzq

Lofzq is the DQ/DQS slice of a memory-controller PHY in the style of LPDDR5 at 8 Gb/s per pin, for a
controller on an ASAP7 SoC. It holds a transistor-level write path, read path and ZQ calibration, the
controller's logic in SystemVerilog (ZQ sequencer and counters, serializers, deserializers with their
FIFOs, PRBS7 generators and checkers, read and write training, a register block), and real-number
SystemVerilog models that close its loops at 16 bits. At each corner the transistor lane takes its driver
codes, read gate, read offset and delay codes and write-DQS launch from the real logic run on those models
in the same run. It is a pre-layout design on ASAP7's predictive 0.7 V FinFET models: VDD 0.7 V and VDDQ
0.5 V, each 5 % either way, over 0 to 110 °C.

Its technique is ZQ calibration with a VCO-based time-domain comparator: two 3-stage current-starved rings
behind R-C input filters, a bang-bang phase detector (a mutex with a metastability filter), and a clock
generator that stops the rings once a decision is made. A 6-bit pull-down loop runs against a 240 ohm RZQ to
VDDQ, then a pull-up loop against a pull-down replica. Both compare at VDDQ/2, with the comparator's inputs
chopped during tracking. The comparator is simulated in transistors, not taken as ideal.

## Block diagram

```
 logic (SystemVerilog)              transistors (spice/)                                              bench only (bench/)
 8b@1GHz ┌────────┐  ┌────────┐4x2Gb/s┌────────┐8Gb/s┌──────┐ ┌────────────┐ pad  ┌─────────────┐ pad ┌────────────┐
 ───────►│retime8 ├─►│ser8to4 ├──────►│mux4to1 ├────►│predrv├►│drv 6x240ohm├──●──►│chan3 RLGC   ├──●──►│ DRAM model │
         └────────┘  └────────┘       └────────┘     └──────┘ │NMOS/NMOS   │ 200f │40ohm, 250ps │200f │ 40ohm ODT  │
   clkbuf (4 phases @2 GHz), div2 (1 GHz, reset on a 2 GHz edge)   └─────┬──────┘      │-5 dB @4 GHz │     │ read driver│
                                                                     ODT (PD legs)    │2 neighbours │     └────────────┘
 8b@1GHz ┌────────┐ 2x4Gb/s ┌────────┐       ┌──────────┐  ┌──────────┐  │          └─────────────┘
 ◄───────┤demux x2├◄────────┤slicer x2◄───────┤ dly_line ◄──┤ dqs_rx   │◄─┘ DQ          DQS_t/c on the same channel kind
         └────────┘  (vref1)└────────┘       └──────────┘  │ + gate   │◄── DQS
                                                            └──────────┘
 phy_slice (rtl/): 16 x dq_lane (ser16to8, deser + FIFO, prbs7), 2 x byte_ctl (train, gate_edges, DQS and gate streams),
 regs, zq_top: 16 b at 500 MHz  ◄──►  8 b at 1 GHz to retime8 / from the demuxes
 zq_fsm, zq_cnt (rtl/) ◄── tdcmp: chop switches, 2 x tdc_vco, tdc_pd, tdc_clkgen ◄── zq_mux ◄── ZQ pad (RZQ to VDDQ) / zq_replica (drv_leg)
 model/ (real numbers): zq_afe = zq_leg, zq_pkg (15 aggressors), zq_pad, zq_cmp: the ZQ analog side for the logic in Icarus
 model/ (real numbers): wr_drv, wr_chan, wr_pkg, wr_dram: the write path at 16 lanes (Verilator); rd_gate, rd_dram,
        rd_dqs, rd_slicer, rd_demux: the read path for training in Icarus; model_param: their parameter files
 vref: VDDQ/4, VDDQ/2, 3 VDDQ/4                      package: VDDQ/VSSQ 0.25 nH + 20 mohm, 8 nF + 0.25 ohm on die, loaded by 16 drivers
 codereg (one per byte): codes staged, loaded while every oe and odt of the byte is off ──code bus──► the 18 predrv
```

## Results

Figures are from the schematic (transistor blocks with estimated wire loads and the byte's long nets, no
layout) unless the row says **model** (the real-number SystemVerilog model, its parameters measured by the
same run at the same corner, with no noise or jitter beyond what the blocks give unless the row says so).
**CI 815cabe** is `.ci/run` on a clean clone of commit 815cabe with an empty HOME on 8 cores: make test
passed, and `signoff run signoff/lofzq.toml` ended SIGNOFF OPEN with 25 of 31 specification items passed.
The six that fail are the flow's rows, which stand in `signoff/pending` with bench `flow` and its fault.
The three planted faults (a delay cell's load on the wrong net, the pull-up's 32-LSB segment drawn at
64 LSB, the pull-up counter inverted) were each caught.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 | run |
|---|---|---|---|---|---|---|
| bit errors, writes and reads at the trained offsets (0) | 0 | 0 | 0 | 0 | 0 | CI 815cabe, bench `lane` |
| bits compared, both directions (at least 254) | 256 | 256 | 256 | 256 | 256 | CI 815cabe, bench `lane` |
| write eye height at the DRAM pad, 128 bits, 15 aggressors ahead of the victim by mux4to1's delay (at least 70 mV) | 111.0 | 94.4 | 91.7 | 126.2 | 85.9 | CI 815cabe, bench `lane` |
| write eye width, the same (at least 0.40 UI) | 0.61 | 0.58 | 0.61 | 0.61 | 0.54 | CI 815cabe, bench `lane` |
| **model**: write eye height, 16 lanes on PRBS7, 6192 bits simulated (at least 70 mV) | 142.9 | 134.2 | 135.3 | 149.2 | 131.1 | CI 815cabe, bench `blocks` |
| **model**: write eye width, the same (at least 0.40 UI) | 0.69 | 0.69 | 0.69 | 0.73 | 0.74 | CI 815cabe, bench `blocks` |
| model against transistors on the write eye height (at most 20 %) | 4.9 | 5.6 | 12.7 | 1.5 | 5.8 | CI 815cabe, bench `lane` |
| write energy, PRBS7 (at most 1.0 pJ/bit; the row is at tt) | 0.373 |  |  |  |  | CI 815cabe, bench `lane` |
| DQS delay step (at most 8 ps) | 4.13 | 6.75 | 6.24 | 2.65 | 6.61 | CI 815cabe, bench `delay` |
| DQS delay range (at least 125 ps) | 224.8 | 361.0 | 338.4 | 142.1 | 324.7 | CI 815cabe, bench `delay` |
| comparator offset, worst of 16 seeds (at most 6 mV) | 2.93 | 3.63 | 2.67 | 2.96 | 3.61 | CI 815cabe, bench `offset` |
| pull-up impedance at VDDQ/2 at the bump after calibration (36 to 44 ohm; stretch 38 to 42) | 40.50 | 41.27 | 41.24 | 40.95 | 42.81 | CI 815cabe, bench `zqmodel` |
| pull-down impedance, the same (36 to 44 ohm; stretch 38 to 42) | 39.94 | 40.31 | 40.31 | 39.29 | 41.13 | CI 815cabe, bench `zqmodel` |
| pull-up to pull-down mismatch (at most 8 %) | 1.40 | 2.36 | 2.32 | 1.74 | 4.10 | CI 815cabe, bench `zqmodel` |
| **model**: ZQ calibration time, worst of 32, 15 aggressors (at most 2 us) | 1.413 | 1.461 | 1.449 | 1.391 | 1.461 | CI 815cabe, bench `zqmodel` |
| **model**: ZQ code dither over 16 calibrations (at most 1 LSB) | 0 | 1 | 0 | 1 | 1 | CI 815cabe, bench `zqmodel` |
| ZQ on the transistor loop, 15 aggressors, codes PD 23 / PU 27: time (at most 2 us) | 1.307 |  |  |  |  | CI 815cabe, bench `zq` |
| the same, codes against the model's 23 / 26 (at most 1 LSB) | 1 |  |  |  |  | CI 815cabe, bench `zq` |
| **model**: read margin after training (stretch: at least 0.3 UI) | 0.296 | 0.267 | 0.259 | 0.323 | 0.242 | CI 815cabe, bench `blocks` |

The two stretch rows miss: the pull-up impedance at ss_wire2 (42.81 ohm against 42) and the read margin
at every corner but ff_cold. The read margin assumes 1.5 ps rms of jitter on DQS and DQ, 8 ps pk-pk of DQ
spread, 30 mV of VDD bounce and a 6 ps slicer aperture. `zq/burst_dither` stays open: with 15 aggressors on
bursts whose period divides the word clock the ZQ model's codes spread 2 LSB (`doc/ssn.md`).

The logic (bench `logic`, Icarus, at tt, CI 815cabe) closes ZQ around the ZQ model and an ideal comparator
and trains a byte on the read model at every corner's parameters: 0 failures in 1,409 checks over 29
cases, 0 unknown outputs after reset. Its unit benches in `make test` (CI 815cabe) passed every check:
zq_fsm and zq_cnt 310, prbs7 129, ser16to8 19, deser 65, regs 367, train 1,152, gate_edges 475, and the
slice top phy_slice 39, which trains one byte on the read model and reads 1,024 bits back through the
controller's path on the settings loaded into the registers. Mapped to the kit's slow libraries with tie
cells, `dq_lane` counts 1,388 cells (budget 2,000), `byte_ctl` 3,747 (4,500) and `phy_slice`'s own cells
2,210 (3,000), on commit f54be5d. The lane's figures and how it closes itself are in `doc/lane.md`, and
the datasheet, the sweeps and the design review are in `doc/`.

The slice's logic goes through the kit's stock flow in two levels (`make flow`). Both blocks place and
route with no violation, and `byte_ctl` meets timing alone, but the top still misses its word-to-ck1g
crossings after the clock tree (-646 ps setup, -131 ps hold), and the two blocks take 1,747 CPU-s against
the bench's 1,200 (`doc/failures.md`, Flow). So bench `flow` and the fourth fault are not in the
configuration yet.

Plots, each titled with its run: `doc/img/write_eye_tt.png` (transistor victim, 128 bits),
`doc/img/model_write_eye_ss_hot.png`, `doc/img/channel_loss.png` and `channel_pulse.png`,
`doc/img/zq_codes.png` (RZQ 240 ohm and open), `doc/img/training_trace_tt.png`, `doc/img/ssn.png` and
`doc/img/floorplan.png`.

CPU seconds of each bench in CI 815cabe (8 cores, one ngspice or vvp thread a run, this machine's ngspice
45; the faults' reruns not included):

| bench | tt | ss_hot | ss_cold | ff_cold | ss_wire2 |
|---|---|---|---|---|---|
| `lane`: logic on the models with the delays deck, then its three runs | 322 + 1346 | 325 + 1302 | 324 + 1332 | 335 + 1562 | 320 + 1248 |
| `blocks` | 485 | 468 | 481 | 477 | 514 |
| `delay` | 42 | 50 | 56 | 53 | 46 |
| `zqmodel` | 90 | 90 | 95 | 97 | 92 |
| `offset` | 58 | 70 | 80 | 49 | 69 |
| `zq` (tt only): pull-down run + pull-up run side by side, and the model | 1520 + 1765 + 30 | | | | |
| `logic` (tt only) | 692 | | | | |

The lane's budget of 20 CPU-min (1200 CPU-s) a corner is not met: 1470 to 1824 CPU-s a corner. `.ci/run`
took 3567 s (set-up and make test about 300 s, the specification's benches 2584 s, the three faults 683 s),
while the flow ran beside it on four of the cores for its first 23 minutes; the transistor `zq` bench's
pull-up run is the longest single run. The commits after 815cabe change `byte_ctl`, `phy_slice` (the word
clock from a divider of its own) and the flow's files, which no bench of the configuration runs, and the
documents and `.ci/run`'s cache folders; `make test` passed on commit f54be5d and on a clean clone of 26a2b7b.

## Getting started

```
make test                      # the project's own tests; builds its Python environment first
make lane CORNER=ss TEMP=110   # PRBS7 through the transistor lane at the slow, hot corner
```

Both do their own set-up: the Makefile builds `build/venv` from `requirements.txt` with the kit's Python
(`PYTHON_EXE`, default `/opt/eda/bin/python3`) before any target that needs it.

## Commands

| command | what it does |
|---|---|
| `make` | the Makefile's header, a line a target |
| `make test` | pytest on the measurement code, the logic's unit benches in Icarus (zq_fsm and zq_cnt, prbs7, ser16to8, deser, regs, train, gate_edges, and the slice top phy_slice with its reset test), a Yosys synthesis of each block with no latch, and each placed level's cells on the kit's slow libraries against its budget. `.ci/run` calls it. |
| `make lane CORNER=ss TEMP=110` | the logic on the models at that corner, then PRBS7 through the transistor write path, channel and read path on the codes it found (tt; ss with 110 or 0; ff with 0; or a corner's name such as `CORNER=ss_wire2`) |
| `make zq RZQ=240` | ZQ closed on the transistor comparator and replicas at tt, beside the model; `RZQ=open` shows the open flag and when it was raised |
| `make blocks CORNER=tt` | every leaf block's deck at one corner, the write model at full width and read training on the read model |
| `make delay`, `make zqmodel`, `make offset` (`CORNER=`) | the delay line; ZQ on the real-number model with the transistor driver at the codes found; the comparator's offset over 16 seeds |
| `make logic` | the logic bench in Icarus around the ZQ model, an ideal comparator and the read model, with the reset test |
| `make plots`, `make model-eye`, `make training-plot`, `make floorplan` | the PNGs of `doc/img/`, each titled with its run |
| `make ssn AGGR=15`, `make wireload X=2` | the sweeps of `doc/ssn.md` and `doc/wireload.md` |
| `make flow` | the slice's logic through the kit's stock flow in two levels (`flow/`; not finished: the top stops in global routing) |
| `make datasheet RUN=<commit> SSN_RUNS=... WIRELOAD_RUN=...` | `doc/datasheet.md` from a signoff run's folder and the sweeps' results (`doc/datasheet.py`); it stops while bench `flow` prints no figure, so `doc/datasheet.md` is still the one made from CI 3af6c1d |
| `make signoff` | the whole sign-off run, as CI does |

## Tools the project needs

- `signoff`, the project's sign-off command. `signoff run signoff/lofzq.toml` runs every bench at the five
  locked corners and holds each figure to the specification. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending` (printed by CI), which is where this design is today.
- ngspice 45 with OSDI (the kit's BSIM-CMG), Icarus Verilog 13, Verilator 5 (the write model), Yosys with
  `read_slang`, OpenROAD and the kit's stock flow in `$FLOW_HOME` (`make flow`), GNU make, Python 3.11, and
  the ASAP7 kit under `$PDK_ROOT`.

## Layout of the repository

| folder | holds |
|---|---|
| `spice/` | the IP's transistor blocks, one a file, each size with its reason beside it |
| `bench/` | bench-only models: coupled channel, package, DRAM, sources, each with a check deck |
| `tb/` | bench commands and their decks, the Icarus tops, plot scripts, `tb/blocks/` (a deck a leaf block), `tb/logic/` (the logic bench's cases), `tb/rtl/` (the logic's unit benches) |
| `rtl/` | the controller's logic: `phy_slice` with `dq_lane`, `byte_ctl`, `regs` (`doc/regs.md`) and `zq_top` |
| `model/` | the real-number models: the ZQ analog side, the write path at 16 lanes, the read path for training |
| `flow/` | the stock flow's configurations and SDCs for `dq_lane`, `byte_ctl` and `phy_slice` |
| `lofzq/` | the project's Python: deck runner, waveform reader, measurements |
| `signoff/` | the configuration, the locked limits (an equal copy) and the pending list |
| `doc/` | the datasheet, the lane, floorplan, sweeps, register map, design review and design failures |
| `tests/` | pytest tests, `cases/` (inputs the project wrote), `fixtures/` (files from elsewhere), `faults/` (planted faults) |

## References

- Design of ZQ Calibration Circuit using Time domain Comparator (translated title; Journal of the Korea
  Institute of Electronic Communication Sciences, 2021): sections 2.1 to 2.4, the two loops, the VCO
  comparator with input filter capacitors, the clock generator that stops the VCOs, the counter.
- A 5.4 Gb/s Clock and Data Recovery Circuit for Graphic DRAM Interface (translated title; Journal of the
  Institute of Electronics Engineers of Korea, 2007): section 2, the half-rate bang-bang phase detector.

Channels are the project's own models, and no compliance with any standard is claimed.
