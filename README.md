# Lofzq

Lofzq is the DQ/DQS slice of a memory-controller PHY in the style of LPDDR5 at 8 Gb/s per pin, for a
controller on an ASAP7 SoC: a transistor-level write path, read path and ZQ calibration, the
controller's logic in SystemVerilog (ZQ sequencer and counters, serializer, deserializer with its FIFO,
PRBS generator and checker, training sequencer, register block), and real-number SystemVerilog models
that close its loops at 16 bits (the ZQ loop, the write eye at full width, and read training). At
each corner the transistor lane takes its driver codes, read gate, read offset and delay codes and
write-DQS launch from the real logic run on those models in the same run. It is a pre-layout design on ASAP7's predictive 0.7 V FinFET models: VDD 0.7 V and VDDQ 0.5 V,
each 5% either way, over 0 to 110 °C.

Its technique is ZQ calibration with a VCO-based time-domain comparator: two 3-stage current-starved
rings behind R–C input filters, a bang-bang phase detector (a mutex with a metastability filter), and
a clock generator that stops the rings once a decision is made. A 6-bit pull-down loop runs against a
240 ohm RZQ to VDDQ, then a pull-up loop against a pull-down replica; both compare at VDDQ/2, with
chopping of the comparator's inputs during tracking. The comparator is simulated in transistors, not
taken as ideal.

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
 ser16to8, deser + FIFO, prbs7, train, regs (rtl/): 16 b at 500 MHz  ◄──►  8 b at 1 GHz to retime8 / from the demuxes
 zq_fsm, zq_cnt (rtl/) ◄── tdcmp: chop switches, 2 x tdc_vco, tdc_pd, tdc_clkgen ◄── zq_mux ◄── ZQ pad (RZQ to VDDQ) / zq_replica (drv_leg)
 model/ (real numbers): zq_afe = zq_leg, zq_pkg (15 aggressors), zq_pad, zq_cmp: the ZQ analog side for the logic in Icarus
 model/ (real numbers): wr_drv, wr_chan, wr_pkg, wr_dram: the write path at 16 lanes (Verilator); rd_gate, rd_dram,
        rd_dqs, rd_slicer, rd_demux: the read path for training in Icarus; model_param: their parameter files
 vref: VDDQ/4, VDDQ/2, 3 VDDQ/4                      package: VDDQ/VSSQ 0.25 nH + 20 mohm, 8 nF + 0.25 ohm on die, loaded by 16 drivers
 codereg (one per byte): codes staged, loaded while every oe and odt of the byte is off ──code bus──► the 18 predrv
```

## Results

Figures are from the schematic (transistor blocks with estimated wire loads, no layout) unless the row
says **model** (the real-number SystemVerilog model, in Icarus or, for the write path, Verilator, its
parameters measured by the same run at the same corner; no noise or jitter beyond what the blocks give
unless the row says so). Each names the run that made it. **CI** is `.ci/run` on a clean clone of commit
3bc3d5b with an empty HOME (8 cores, `signoff run signoff/lofzq.toml`, five locked corners; SIGNOFF OPEN with 24 of 31 specification items passed,
all three planted faults caught). `signoff/pending` lists every row not yet met, with its reason.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 | run |
|---|---|---|---|---|---|---|
| DQS delay step (at most 8 ps) | 4.13 | 6.77 | 6.33 | 2.65 | 6.65 | CI, bench `delay` |
| DQS delay range (at least 125 ps) | 224.9 | 361.1 | 338.5 | 142.2 | 324.6 | CI, bench `delay` |
| delay line DCD, worst code (plan: at most 3 ps) | 1.22 | 1.46 | 1.20 | 0.83 | 1.98 | CI, bench `delay` |
| comparator offset, worst of 16 seeds (at most 6 mV) | 2.93 | 3.63 | 2.67 | 2.96 | 3.61 | CI, bench `offset` |
| comparator decision at 1 mV (plan: at most 10 ns) | 0.61 | 0.73 | 1.11 | 0.41 | 0.76 | CI, bench `zqmodel` |
| leg code at 240 ohm, PU / PD (0 to 63; span 3.25 on both sides) | 24.6 / 21.9 | 45.4 / 40.2 | 43.2 / 32.3 | 10.5 / 11.4 | 45.4 / 40.2 | CI, bench `zqmodel` |
| pull-up impedance at VDDQ/2, transistor driver at the codes that the logic found on the model (36 to 44 ohm) | 38.94 | 39.18 | 39.53 | 38.47 | 39.18 | CI, bench `zqmodel` |
| pull-down impedance, the same (36 to 44 ohm) | 39.14 | 39.52 | 39.56 | 38.44 | 39.52 | CI, bench `zqmodel` |
| pull-up to pull-down mismatch (at most 8 %) | 0.50 | 0.87 | 0.08 | 0.12 | 0.87 | CI, bench `zqmodel` |
| **model**: ZQ calibration time, worst of 32 with 15 aggressors (at most 2 us) | 1.413 | 1.461 | 1.449 | 1.391 | 1.461 | CI, bench `zqmodel` |
| **model**: ZQ code dither, largest spread over 16 calibrations at random phase, 6 mV offset of either sign (at most 1 LSB) | 0 | 1 | 0 | 1 | 1 | CI, bench `zqmodel` |
| ZQ on the transistor loop, 15 aggressors: time (at most 2 us); codes PD / PU | 1.307 us; 23 / 27 | | | | | CI, bench `zq` (tt only) |
| **model** against the transistor loop, same corner and run: largest code difference (at most 1 LSB); model codes | 1; 23 / 26 | | | | | CI, bench `zq` |
| **model**: write eye height at the DRAM pad, 16 lanes on PRBS7 each from its own state, worst of lanes 1 to 14 over 127 bits, 6192 bits simulated (at least 70 mV) | 145.9 | 136.9 | 137.8 | 151.9 | 136.6 | CI, bench `blocks` |
| **model**: write eye width, the same (at least 0.40 UI) | 0.67 | 0.69 | 0.68 | 0.72 | 0.69 | CI, bench `blocks` |
| **model**: read margin after training, two trainings (stretch: at least 0.3 UI); jitter 1.5 ps rms on DQS and DQ, 8 ps pk-pk DQ spread, 30 mV VDD bounce, 6 ps slicer aperture assumed; at ff_cold and ss_wire2 training flags bits (`signoff/pending`) | 0.286 | 0.279 | 0.268 | -1.345 | -0.059 | CI, bench `blocks` |
| read-DQS path delay against VDD, worst of codes 0 and 63 (R3-5), ps/mV | 0.64 | 1.02 | 1.11 | 0.38 | 1.09 | CI, bench `blocks` (tb/blocks/dqs_vdd.sp) |
| two lanes from opposite divider states: UIs alike of 16 | 16 | 16 | 16 | 16 | 16 | CI, bench `blocks` (tb/blocks/lanes2.sp) |
| serializer set-up / hold against the mux windows, worst (plan: at least 60 ps) | 238 / 134 | 234 / 137 | 235 / 137 | 240 / 133 | 230 / 141 | CI, bench `blocks` |

The logic (bench `logic`, Icarus, at tt; the models' parameters from the decks at tt in the same run):
0 failures in 847 checks over 20 cases: RZQ 240 ohm,
open, shorted, two rails, bounce at 8 random phases, 6 mV offset of each sign, reset in a calibration on
the ZQ model; every threshold n + 0.5 and n + 0.25, zq_en while busy, time-out and the reset test on an
ideal comparator; nine trainings of one byte (train, eight deser and prbs7 checkers, gate_edges) on the
read path's model: the strobe at every UI position and eight fractional phases across 1 ns, per-bit skews,
noisy released lines, write DQS offsets, and skews from -1.0 to +1.2 UI (tb/logic/logic_train.sv);
0 unknown outputs after reset; CI. The logic's unit benches in `make test` (same CI run): zq_fsm
and zq_cnt 309 checks, prbs7 129, ser16to8 19, deser 40, regs 287, train 996, gate_edges 104, none failed,
and each block synthesises in Yosys with no latch. The training trace on the model at tt:
`doc/img/training_trace_tt.png` (`make training-plot`).

The lane (bench `lane`: PRBS7 written through the transistor write path, channel and package with the
two neighbours and 13 more aggressors switching, captured by the DRAM on its DQS, read back through ODT,
`dqs_rx`, the delay line, slicers and demuxes after a turnaround; 272 bits in three runs of one deck,
2635 FinFETs), CI, schematic:

| lane figure (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 |
|---|---|---|---|---|---|
| bits compared, both directions (at least 254) | 272 | 272 | 272 | 272 | 272 |
| bit errors (0): writes / reads | 0 / 0 | 0 / 2 | 0 / 0 | 0 / 0 | 0 / 3 |
| write eye height at the DRAM pad, 128 bits (at least 70 mV) | 115.1 | 97.0 | 95.6 | 128.6 | 88.6 |
| write eye width (at least 0.40 UI) | 0.61 | 0.61 | 0.63 | 0.60 | 0.59 |
| write energy (at most 1.0 pJ/bit; the row is at tt) | 0.317 | 0.289 | 0.283 | 0.345 | 0.294 |
| **model** on the eye run's own bits and codes: write eye height (mV) | 118.7 | 102.1 | 106.2 | 128.7 | 96.3 |
| model against transistors on the write eye height (at most 20 %) | 3.1 | 5.2 | 11.1 | 0.1 | 8.6 |
| driver codes PU / PD (drv_leg's sweep at the corner) | 25 / 22 | 45 / 40 | 43 / 32 | 10 / 11 | 45 / 40 |

The read table (tb/lane_delays.sp) is now measured as the lane receives a read, through the channels
onto the ODT: driven by an ideal pair it had put the read strobe 40 to 50 ps early at ss_hot, where the
reads had 6 errors in 96 (11 at ss_wire2) in the CI run of commit 6cd4691. Every bit that the demuxes
deliver is now right; the errors left at ss_hot and ss_wire2 are the first bits of the read, which are
never sampled, because `dqs_rx` swallows the DRAM's two preamble toggles after the channel at the slow
corners (`signoff/pending`, row `prbs_corners`; doc/failures.md). The write eye at tt:
`doc/img/write_eye_tt.png` (128 bits, 15 aggressors; the plot names its height and width). The model's
write eye at ss_hot with sixteen lanes switching: `doc/img/model_write_eye_ss_hot.png` (`make model-eye`).
The lane's driver codes are still those nearest to 240 ohm a leg in `drv_leg`'s one-leg sweep, run at the
lane's corner in the same run, and its delay codes come from its own tables measured in the same run;
codes found by the logic on the model are not yet handed to it (`signoff/pending`). The energy counts the victim's write path and a quarter of the write-DQS path per bit; the byte's
code register (`codereg`) is static during a burst and not counted. The ZQ codes against comparator
steps, transistor loop and model on the same axes at tt, RZQ 240 ohm and open:
`doc/img/zq_codes.png` (from `signoff sim signoff/lofzq.toml zq --corner tt` with and without
`ZQ_RZQ=open` on the tree of commit 40c7781, before the SAR start of design change C-2).

Crossed corners (slow devices cold with fast passives, fast devices hot at low supply, and slow or fast
devices with the other passives), outside CI: every block's deck of `blocks`, `delay`, `zqmodel` and
`offset` ran at each and no limit failed; the plan budgets they move are listed in
`doc/crossed_corners.md`.

CPU seconds of each bench at each corner in the CI run (one ngspice or vvp thread a run; the machine was
loaded with every bench at once, which raises CPU seconds by a third to a half against a run alone):

| bench | tt | ss_hot | ss_cold | ff_cold | ss_wire2 |
|---|---|---|---|---|---|
| `zq` (tt only; pull-down run + pull-up run side by side, and the model) | 2268 + 2724 + 32 | | | | |
| `lane` (its checks, driver codes and delay table included) | 2931 | 2619 | 2863 | 3159 | 2474 |
| `blocks` | 382 | 372 | 377 | 384 | 382 |
| `delay` | 60 | 61 | 71 | 56 | 48 |
| `zqmodel` | 148 | 153 | 152 | 133 | 138 |
| `offset` | 94 | 91 | 110 | 59 | 97 |
| `logic` (tt only) | 288 | | | | |

In all about 379 CPU-min of benches (faults apart: 304 s of wall time), against the plan's 200: the lane
(234 CPU-min over five corners, against 12 a corner planned; `doc/failures.md`) and the transistor `zq`
runs (84 CPU-min on the loaded machine; 64 for the same two runs on a quieter one, against 26 planned)
set it. The transistor `zq` deck costs about 2.9 CPU-s a simulated ns with the aggressors on: each
aggressor edge holds the whole deck's step near 2 ps, and looser tolerances stopped the run at its first
comparisons (`doc/failures.md`). `.ci/run`'s wall time on 8 cores: 4280 s, against 6397 s in the CI
run of commit 6cd4691 (the aim is 30 minutes): signoff takes the benches in the order of the
specification's rows and so starts the `zq` job after the corner benches' short jobs (20 minutes in
here, 35 before); its two loops now run side by side (46 minutes of wall time) instead of one after
the other (65), and each lane plays its three runs one after another, so that the five lanes leave three
cores to the short jobs.

## Tools the project needs

- `signoff`, the project's sign-off command: `signoff run signoff/lofzq.toml` runs every bench at the
  five locked corners and holds each figure to the specification. Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending` (printed by CI), which is where this design is today.
- ngspice 45 with OSDI (the kit's BSIM-CMG), Icarus Verilog 13, Verilator 5 (the write path's
  real-number model, whose convolutions are too slow in Icarus), Yosys with `read_slang` (the logic's
  synthesis check in `make test`), GNU make, Python 3.11 with the packages
  of `requirements.txt` (numpy, pytest, matplotlib), and the ASAP7 kit under `$PDK_ROOT`.

## Commands

| command | what it does |
|---|---|
| `make` | this table, from the Makefile's header |
| `make test` | the project's own tests: the measurement code (`pytest tests`), the logic's unit benches in Icarus (zq_fsm and zq_cnt, prbs7, ser16to8, deser, regs, train, gate_edges) and a Yosys synthesis of each block with no latch. This is the test command that `.ci/run` calls. |
| `make lane CORNER=ss TEMP=110` | PRBS7 through the transistor write path, channel and read path at that corner (tt; ss with 110 or 0; ff with 0; or a corner's name, e.g. `CORNER=ss_wire2`); first the logic on the models at that corner (ZQ codes, read training), then the deck on those codes; prints the codes used, bits, errors, eye, VDD bounce, energy and CPU seconds |
| `make zq RZQ=240` | ZQ calibration closed on the transistor comparator and replicas at tt, the pull-down and pull-up loops in two runs side by side (`ZQ_WHOLE=1`: one run); prints both codes and the model's beside them |
| `make zq RZQ=open` | the same with the ZQ pin open: the open flag and when it was raised |
| `make blocks CORNER=tt` | the leaf blocks' decks at one corner, but the delay line's and the ZQ model's; the write path's model at full width (model eye) and read training on the read path's model (read margin) |
| `make model-eye` | the write model's eye at ss_hot, sixteen lanes switching: `doc/img/model_write_eye_ss_hot.png` |
| `make training-plot` | read training on the read path's model at tt: `doc/img/training_trace_tt.png` |
| `make delay CORNER=tt` | the delay line's deck alone: DQS delay step and range, swing and DCD at every code |
| `make zqmodel CORNER=tt` | ZQ on the real-number model at that corner: the legs, the comparator and its input paths measured in transistors, 32 calibrations of the real logic on the model with 15 aggressors at random phase and 6 mV of offset of each sign, then the transistor driver at the codes found; prints impedances, mismatch, calibration time, dither |
| `make logic` | the logic in Icarus, self-checking: around the ZQ model (its parameters measured at tt in the same run), a bench-only ideal comparator, and the read path's model (trainings of a byte, cut windows at both ends of the line, two reads back to back at offsets 0 to 4 on five corners' read models), and the reset test; prints failures, checks, cases, reset_unknowns |
| `make offset CORNER=tt` | the comparator's input offset over 16 fixed mismatch seeds |
| `make plots` | the PNGs of `doc/img/` from fresh runs at tt (lane, `zq` with RZQ 240 ohm and open) |
| `make signoff` | the whole sign-off run, as CI does |
| `make ssn AGGR=15`, `make wireload X=2`, `make datasheet` | not built yet (they say so and fail) |

`.ci/run`'s wall time on 8 cores, on a clean clone of commit 3bc3d5b: 4280 s, set by the transistor
`zq` runs and the lanes (the aim is 30 minutes). `.ci/run` installs what it uses (system packages if missing; a Python virtual environment under
`build/`), runs `make test`, then `signoff run` on each configuration in `signoff/`, prints
`signoff/pending` and its wall time, and fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

| folder | holds |
|---|---|
| `spice/` | the IP, one block a file, each size with its reason beside it |
| `bench/` | bench-only models: coupled channel, package, DRAM, sources, each with a check deck |
| `tb/` | bench commands (`blocks.py` for `blocks` and `delay`; `zqmodel.py`, `logic.py`, `lane.py`, `zq.py`, `offset.py`), their decks and Icarus tops, the plot scripts, `tb/blocks/` (one deck a leaf block) and `tb/logic/` (the logic bench's cases) |
| `lofzq/` | the project's Python: deck runner, waveform reader, measurements (bit compare, eye, delay, impedance, energy, ...) |
| `rtl/`, `tb/rtl/` | the controller's logic (ZQ sequencer and counters, serializer, deserializer and FIFO, PRBS7, training sequencer, register block: `doc/regs.md`) and a unit bench for each |
| `model/` | the real-number models (today the ZQ analog side: legs, package under 15 aggressors, pad network, comparator), whose parameters each bench measures at its corner |
| `signoff/` | the configuration, the locked limits (an equal copy) and the pending list |
| `doc/` | design conventions, the design review, design failures, plots |
| `tests/` | pytest tests, `cases/` (inputs the project wrote), `fixtures/` (files from elsewhere), `faults/` (planted faults) |

## References

- Design of ZQ Calibration Circuit using Time domain Comparator (translated title; Journal of the Korea
  Institute of Electronic Communication Sciences, 2021): sections 2.1 to 2.4, the two loops, the VCO
  comparator with input filter capacitors, the clock generator that stops the VCOs, the counter.
- A 5.4 Gb/s Clock and Data Recovery Circuit for Graphic DRAM Interface (translated title; Journal of the
  Institute of Electronics Engineers of Korea, 2007): section 2, the half-rate bang-bang phase detector.

Channels are the project's own models, and no compliance with any standard is claimed.
