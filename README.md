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
unless the row says so). Each names the run that made it. **CI** is `.ci/run` on a clean clone with an
empty HOME (8 cores, `signoff run signoff/lofzq.toml`, five locked corners). **CI 3af6c1d** is the run
of commit 3af6c1d with this machine's faster build of ngspice 45 (the same version; CI elsewhere runs the
stock build, whose CPU seconds are about ten times these): make test passed, SIGNOFF OPEN with 25 of 31
specification items passed (all but the six flow rows, which are not built), every lane row met at all
five corners with the byte's long nets in the decks (`doc/floorplan.md`), and the three faults caught.
The final CI run, of commit b614da8, gave every figure of the specification's rows again, the same to the
last digit printed. `signoff/pending` lists every row not yet met, with its reason.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 | run |
|---|---|---|---|---|---|---|
| DQS delay step (at most 8 ps) | 4.13 | 6.75 | 6.24 | 2.65 | 6.61 | CI 3af6c1d, bench `delay` |
| DQS delay range (at least 125 ps) | 224.8 | 361.0 | 338.4 | 142.1 | 324.7 | CI 3af6c1d, bench `delay` |
| delay line DCD, worst code (plan: at most 3 ps) | 0.98 | 1.43 | 1.09 | 0.97 | 1.86 | CI 3af6c1d, bench `delay` |
| comparator offset, worst of 16 seeds (at most 6 mV) | 2.93 | 3.64 | 2.67 | 2.96 | 3.61 | CI 3af6c1d, bench `offset` |
| comparator decision at 1 mV (plan: at most 10 ns) | 0.61 | 0.73 | 1.11 | 0.41 | 0.73 | CI 3af6c1d, bench `zqmodel` |
| leg code at 240 ohm, PU / PD (0 to 63) | 24.6 / 21.9 | 45.4 / 40.2 | 43.2 / 32.3 | 10.5 / 11.4 | 45.4 / 40.2 | CI 3af6c1d, bench `zqmodel` |
| pull-up impedance at VDDQ/2 at the bump, through the pad strap, transistor driver at the codes that the logic found on the model (36 to 44 ohm; stretch 38 to 42) | 40.50 | 41.27 | 41.24 | 40.95 | 42.81 | CI 3af6c1d, bench `zqmodel` |
| pull-down impedance, the same (36 to 44 ohm; stretch 38 to 42) | 39.94 | 40.31 | 40.31 | 39.29 | 41.13 | CI 3af6c1d, bench `zqmodel` |
| pull-up to pull-down mismatch (at most 8 %) | 1.40 | 2.36 | 2.32 | 1.74 | 4.10 | CI 3af6c1d, bench `zqmodel` |
| **model**: ZQ calibration time, worst of 32 with 15 aggressors (at most 2 us) | 1.413 | 1.461 | 1.449 | 1.391 | 1.461 | CI 3af6c1d, bench `zqmodel` |
| **model**: ZQ code dither, largest spread over 16 calibrations at random phase, 6 mV offset of either sign (at most 1 LSB) | 0 | 1 | 0 | 1 | 1 | CI 3af6c1d, bench `zqmodel` |
| ZQ on the transistor loop, 15 aggressors: time (at most 2 us); codes PD / PU | 1.307 us; 23 / 27 | | | | | CI 3af6c1d, bench `zq` (tt only) |
| **model** against the transistor loop, same corner and run: largest code difference (at most 1 LSB) | 1 | | | | | CI 3af6c1d, bench `zq` |
| **model**: write eye height at the DRAM pad, 16 lanes on PRBS7 each from its own state, worst of lanes 1 to 14 over 127 bits, 6192 bits simulated (at least 70 mV) | 142.9 | 134.2 | 135.3 | 149.2 | 131.1 | CI 3af6c1d, bench `blocks` |
| **model**: write eye width, the same (at least 0.40 UI) | 0.69 | 0.69 | 0.69 | 0.73 | 0.74 | CI 3af6c1d, bench `blocks` |
| **model**: read margin after training, two trainings, no bit flagged at any corner (stretch: at least 0.3 UI); jitter 1.5 ps rms on DQS and DQ, 8 ps pk-pk DQ spread, 30 mV VDD bounce, 6 ps slicer aperture assumed | 0.296 | 0.248 | 0.251 | 0.316 | 0.242 | CI 3af6c1d, bench `blocks` |
| `dqs_rx` on the DRAM's read strobe through `chan3` onto the ODT: edges out of edges in from the first preamble toggle | 28 of 28 | 28 of 28 | 28 of 28 | 28 of 28 | 28 of 28 | CI 3af6c1d, bench `blocks` |
| `dqs_rx` delay at 150 / 300 mV differential (plan: at most 60 ps), ps; DCD on the channel's strobe (plan: at most 3 ps) | 29.9 / 26.1; 0.38 | 37.9 / 32.9; 0.51 | 34.3 / 30.2; 0.67 | 25.8 / 22.4; 0.51 | 41.2 / 35.9; 0.74 | CI 3af6c1d, bench `blocks` |
| read-DQS path delay against VDD through the spine, worst of codes 0 and 63 (R3-5), ps/mV | 0.72 | 1.14 | 1.23 | 0.44 | 1.24 | CI 3af6c1d, bench `blocks` (tb/blocks/dqs_vdd.sp) |
| two lanes from opposite divider states: UIs alike of 16 | 16 | 16 | 16 | 16 | 16 | CI 3af6c1d, bench `blocks` (tb/blocks/lanes2.sp) |
| serializer set-up / hold against the mux windows, worst (plan: at least 60 ps) | 238 / 134 | 234 / 137 | 235 / 137 | 240 / 133 | 230 / 141 | CI 3af6c1d, bench `blocks` |
| clock tree, entry to a far slice's clkbuf: worst phase spacing error (ps); insertion (ps); rstb's margin to the retiming edge (ps) | 0.6; 163; 203 | 0.7; 206; 172 | 0.6; 196; 179 | 0.5; 137; 225 | 2.7; 420; 126 | CI 3af6c1d, bench `blocks` (tb/blocks/clock_tree.sp) |
| read bundle, a DQ slice's eight read bits and its demux clock over 400 um: set-up / hold at the FIFO's write (ps) | 248 / 618 | 246 / 623 | 246 / 619 | 248 / 616 | 200 / 670 | CI 3af6c1d, bench `blocks` (tb/blocks/read_bundle.sp) |

The logic (bench `logic`, Icarus, at tt; the models' parameters from the decks at tt in the same run):
0 failures in 1300 checks over 26 cases (CI 3af6c1d): RZQ 240 ohm,
open, shorted, two rails, bounce at 8 random phases, 6 mV offset of each sign, reset in a calibration on
the ZQ model; every threshold n + 0.5 and n + 0.25, zq_en while busy, time-out and the reset test on an
ideal comparator; nine trainings of one byte (train, eight deser and prbs7 checkers, gate_edges) on the
read path's model: the strobe at every UI position and eight fractional phases across 1 ns, per-bit skews,
noisy released lines, write DQS offsets, skews from -1.0 to +1.2 UI, windows only in the line's first or
last four codes, and two reads back to back at offsets 0 to 4 on the read models of all five corners with
every bit compared (tb/logic/logic_train.sv; the four other corners' model parameters are copied from `BLOCKS=rdmargin`
runs of `blocks` at those corners, tests/cases/rd_model/); 0 unknown outputs after reset. The logic's unit
benches in `make test` (CI 3af6c1d): zq_fsm and zq_cnt 310 checks (the first code of each loop is 011111),
prbs7 129, ser16to8 19, deser 63, regs 287, train 1100, gate_edges 104, and the byte top phy_byte 22 with its
reset test, none failed, and each block and phy_byte (17 878 cells) synthesises in Yosys with no latch. The training trace on the model at tt:
`doc/img/training_trace_tt.png` (`make training-plot`).

The lane (bench `lane`) closes itself at each corner. It first runs the real logic on the models at
that corner: `zq_fsm` and `zq_cnt` once on the ZQ model with 15 aggressors for the driver codes, and
`train` on the read model built from the lane's own read-path table (the DRAM's strobe and a toggling DQ
through the channels onto the ODT, with a 20 mV VDD step for the path's VDD slope) for the read gate's
UIs, the read offset and delay code and the write-DQS launch and code (tb/lane_codes.py). Then three runs
of one transistor deck, each holding only what its sequence drives: a code update between two bursts
through the byte's code register, a 128-bit eye burst, and a write, a turnaround and two reads back to
back, each read with the DRAM's 4 UI static and 4 UI toggling preamble and 8 UI toggling and 4 UI static
postamble, its gate through a `mux4to1` on the quarter-rate phases, and every bit compared at the trained
offset, first and last included. The demuxes' reset is the gate carried through a copy of the read line
at the read code, so it rises after the last strobe edge reaches them at any code. The two neighbours
and the other 13 lanes switch as a `predrv` and a `drv_leg` with `mult` each. The deck carries the byte's
long nets (`doc/floorplan.md`): the clock leaves behind a repeater, the balanced word bus from the logic's
flops, the divider reset, the read strobe's and gate's spines (`spice/dqs_spine.sp`), the repeated code bus
and the pad straps with their vias (`spice/pad_strap.sp`), as R-C lines of `spice/wire.sp` whose R and C
both double at ss_wire2. CI 3af6c1d, schematic:

| lane figure (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 |
|---|---|---|---|---|---|
| bits compared at the trained offsets, both directions (at least 254) | 256 | 256 | 256 | 256 | 256 |
| bit errors (0): writes / reads | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| write eye height at the DRAM pad, 128 bits (at least 70 mV) | 111.1 | 94.4 | 91.7 | 126.2 | 85.9 |
| write eye width (at least 0.40 UI) | 0.61 | 0.58 | 0.61 | 0.61 | 0.54 |
| die VDD bounce over the eye burst, pk-pk (mV) | 6.5 | 6.2 | 6.0 | 6.3 | 6.3 |
| write energy (at most 1.0 pJ/bit; the row is at tt) | 0.373 | 0.341 | 0.334 | 0.412 | 0.378 |
| **model** on the eye run's own bits and codes: write eye height (mV) | 116.5 | 99.7 | 103.3 | 128.0 | 90.9 |
| model against transistors on the write eye height (at most 20 %) | 4.8 | 5.6 | 12.7 | 1.5 | 5.8 |
| codes from the logic on the models: driver PU / PD | 26 / 23 | 46 / 41 | 44 / 33 | 12 / 13 | 46 / 41 |
| read delay code and offset; gate UIs; write-DQS code and launch (UI early) | 31, 2; 8..54; 16, 1 | 29, 1; 8..54; 24, 2 | 35, 1; 8..54; 27, 2 | 16, 3; 8..54; 38, 1 | 31, 0; 8..54; 11, 2 |
| last word of each read: its outputs settled before wclk rises / before the reset rises, worst of two reads (ps) | 236 / 317 | 229 / 297 | 231 / 305 | 239 / 329 | 222 / 282 |
| word bus at retime8: set-up / hold, worst of eight bits (ps) | 781 / 210 | 708 / 258 | 728 / 254 | 822 / 174 | 409 / 532 |
| clock leaf's delay at the clkbufs (ps) | 35.5 | 45.0 | 42.2 | 29.9 | 83.0 |

Against CI ea09dbe, before the long nets, the write eye is 3.7 to 5.6 mV lower (89.7 mV at ss_wire2 then)
and the energy 0.05 to 0.08 pJ/bit higher, the clock leaves' repeaters and the word bus now counted.
In every read of CI ea09dbe wclk's last rise came from the last postamble strobe edge, 58 to 89 ps ahead of
the reset; a read whose last load had no later edge, where the reset itself makes that rise, was not
simulated on transistors (the deser unit bench and `logic`'s case last_word cover it in the logic). In the
CI run before (commit 3fc3d5b) each read at ss_wire2 lost the word holding D31, because the reset was the
gate's complement and came while the read line still held the odd demux's last load edge
(doc/failures.md). In CI 3af6c1d the read run at ff_cold was played again after "Timestep too
small", at a 2 ps largest step, and ran through.
The write eye at tt: `doc/img/write_eye_tt.png`
(from an earlier run: 128 bits, 15 aggressors). The model's write eye at ss_hot with sixteen lanes
switching: `doc/img/model_write_eye_ss_hot.png` (`make model-eye`). The energy counts the victim's write
path, its idle read delay lines (the strobe's and the gate's) and a quarter of the write-DQS path per bit,
and, since the long nets are in the deck, the clock leaves' repeaters (the victim slice's leaf, and a
quarter for the DQS slice's) and the word bus (the logic's output cell and the repeaters); the byte's
code register and its bus are static during a burst and not counted. The ZQ codes against comparator steps at
tt, RZQ 240 ohm and open: `doc/img/zq_codes.png` (RZQ 240 ohm from the CI run of commit 3fc3d5b, the SAR
starting at 011111; open from `ZQ_RZQ=open signoff sim signoff/lofzq.toml zq --corner tt` on the same tree).

Crossed corners (slow devices cold with fast passives, fast devices hot at low supply, and slow or fast
devices with the other passives), outside CI: every block's deck of `blocks`, `delay`, `zqmodel` and
`offset` ran at each and no limit failed, and the new `dqs_rx` passed 28 of 28 channel strobe edges at
each (DCD at most 2.46 ps); the budgets they move are listed in `doc/crossed_corners.md`.

CPU seconds of each bench at each corner in the final CI run, of commit b614da8 (8 cores, every bench at
once; one ngspice or vvp thread a run, the two `zq` runs side by side, the lane and blocks benches at
niceness 5; this machine's faster ngspice build), and in CI ea09dbe with the stock build on the same kind
of machine:

| bench | tt | ss_hot | ss_cold | ff_cold | ss_wire2 | CI ea09dbe (stock ngspice) |
|---|---|---|---|---|---|---|
| `lane`: logic on the models with the delays deck, then its three runs | 50 + 215 | 50 + 211 | 49 + 218 | 51 + 251 | 49 + 203 | 470 to 495 + 2237 to 2374 |
| `blocks` | 132 | 130 | 137 | 134 | 125 | 771 to 954 |
| `delay` | 10 | 10 | 10 | 10 | 9 | 71 to 86 |
| `zqmodel` | 72 | 74 | 72 | 74 | 71 | 261 to 277 |
| `offset` | 30 | 34 | 33 | 31 | 33 | 93 to 201 |
| `zq` (tt only): pull-down run + pull-up run side by side, and the model | 300 + 352 + 9 | | | | | 3961 + 4573 + 85 |
| `logic` (tt only) | 151 | | | | | 612 |

The lane's budget is 20 CPU-min (1200 CPU-s) a corner with the stock build. It is not met: 2729 to 2869
CPU-s a corner in CI ea09dbe, and the long nets add to it, so about 2600 to 3000 CPU-s a corner can be
expected from the ten-fold ratio of the two builds (not measured with the stock build on this tree).
The lane's runs with the long nets hold 2 % (eye and read) to 10 % (code update) more equations than
before, and its Newton iterations stayed within 2 % in runs side by side at ss_wire2 and tt. The final CI run
took 814 s on this machine (make test and set-up 141 s, the specification's benches 523 s, the three
faults 150 s); with the stock ngspice build the transistor `zq` pull-up run (4573 CPU-s in CI ea09dbe)
still sets CI's wall time, which was 6249 s for commit ea09dbe on this machine and 5628 s for its landing.
Since commit 0078479 the lane and blocks benches run at niceness 5, so the two `zq` runs keep their cores
while the lanes run; its effect on the stock build's wall time has not been measured.
The `zq` deck costs 3.5 to 5.7 CPU-s a simulated ns with the stock build because ngspice cuts trtol to 1
for the whole deck once it holds XSPICE devices, so every aggressor edge costs about 70 time points; a
looser trtol between comparisons halved the iterations but stalled the pull-up run, and Gear with it cut
the pull-down run's iterations by 41 % but stopped the pull-up run at the same step (1175 ns), so the deck
is unchanged (doc/failures.md). The lane's read run at trtol 7 gave the same figures at ss_wire2 as at
trtol 1 and no CPU change beyond the spread between runs (runs readtol-ss_wire2 and lanewire-base-ss_wire2,
commit 88f7089, before the long nets), so it stays at trtol 1.

### Switching aggressors on the models

`make ssn AGGR=15` runs the write path's model at full width, the model and decks of bench `blocks`
(`BLOCKS=ssn`, tb/blocks/ssn.py), with the victim (lane 8) on its own PRBS7 and the k nearest of its 15
neighbours switching, while the others hold their pads low. The aggressors send PRBS7, each from its own
register state as in bench `blocks`, or bursts of n ones then n zeros, all in phase. A burst's fundamental
is 4000/n MHz, so n = 40 and n = 32 sit on the impedance peak that bench/check_pkg.sp reports (99 MHz at tt
in run main-lane-tt, 125 MHz at ss_wire2 in run lanewire-base-ss_wire2), and n = 50 on the package's 80 MHz
LC resonance. At some of the points the logic calibrates ZQ on the ZQ model with k aggressors on the same
pattern, eight times as bench `zqmodel` does it (its first four aggressor phases, each with +6 and -6 mV of
comparator offset; with k = 0 the fifteen drivers are held low). The spread is the largest max - min of one
offset sign's final codes, PD or PU.

The grid is PRBS7 at every count from 0 to 15, bursts of n = 1 to 60 at 15 aggressors, the burst with the
lowest eye at 1, 2, 4, 8 and 12 aggressors, and ZQ at PRBS7 with 0 and 15 aggressors and at bursts of 1, 2,
4, 8, 16, 32, 50 and 60 with 15 (the tt run before it, on commit 707d001 with the same write points, had ZQ
at n = 40 in place of 2, 4 and 8: codes 22 / 25, spread 0). Every point simulates 6192 bits (16 lanes of 387
UI), and the eye is the victim's at VDDQ/4 at the DRAM pad over its last 127 bits. These are **model**
figures: the bits' edges sit on an ideal grid with no noise or jitter beyond what the blocks give, so an eye
is that of the simulated bits, a count and not a rate. Runs: tt on commit fcef9ea (build/ssn/tt, 942 CPU-s,
8 min 34 s on two cores) and ss_hot on ab243d7 (build/ssn/ss_hot, 877 CPU-s, 7 min 48 s), whose ZQ points
were bursts of 1, 16, 32, 40, 50 and 60; the write model is the same in both commits. A selection of the 81
points (the full table is printed by the target, the plot is `doc/img/ssn.png`):

| aggressors, pattern | tt: eye (mV / UI) | tt: VDDQ-VSSQ pk-pk (mV) | tt: ZQ PD / PU codes, spread (LSB) | ss_hot: eye (mV / UI) | ss_hot: ZQ PD / PU codes, spread (LSB) |
|---|---|---|---|---|---|
| none | 145.8 / 0.91 | 2.1 | 22 / 25, 0 | 136.7 / 0.90 | 40 / 46, 0 |
| 2, PRBS7 | 143.8 / 0.74 | 6.0 | | 134.6 / 0.75 | |
| 15, PRBS7 | 146.7 / 0.72 | 17.9 | 23 / 26, 0 | 137.0 / 0.73 | 41 / 46..47, 1 |
| 15, burst 1 | 136.8 / **0.56** | 27.6 | 23..24 / 26..27, 1 | 128.9 / **0.57** | 41..42 / 46..48, **2** |
| 15, burst 2 | 135.3 / 0.59 | 27.7 | 23..24 / 26..27, 1 | 127.5 / 0.59 | |
| 15, burst 6 | **134.2** / 0.60 | 26.9 | | 126.8 / 0.60 | |
| 15, burst 8 | 146.0 / 0.78 | 27.0 | 22..23 / 25..27, **2** | 136.5 / 0.75 | |
| 15, burst 15 | 135.0 / 0.60 | 27.6 | | **126.7** / 0.60 | |
| 15, burst 32 | 146.3 / 0.74 | 30.3 | 22..23 / 25..26, 1 | 137.2 / 0.76 | 40 / 45..46, 1 |
| 15, burst 38 | 137.2 / 0.69 | 33.8 | | 128.7 / 0.70 | |
| 15, burst 50 | 142.5 / 0.63 | 37.3 | 22 / 25, 0 | 134.1 / 0.64 | 40 / 45..46, 1 |
| 15, burst 60 | 145.2 / 0.74 | 39.0 | 22 / 25, 0 | 136.2 / 0.76 | 40 / 45..46, 1 |
| 4 / 8 / 12, the worst burst (tt 6, ss_hot 15) | 141.6, 138.9, 135.9 / 0.73, 0.67, 0.61 | 9.6, 17.3, 23.2 | | 132.5, 130.3, 127.9 / 0.73, 0.68, 0.62 | |

The eye is lowest with short bursts in phase (n = 1, 2, 3, 5, 6, 15, 17 and 18: 134.2 to 136.8 mV at tt),
not at the package's resonance. The die's VDDQ - VSSQ bounce grows with the burst's length, to 39 mV
peak-to-peak at n = 60 (tt), but from n = 24 on the eye stays within 4 mV of the quiet victim's except at n
= 33, 38 and 51, where the victim's worst bits meet the aggressors' edges. At the worst burst the loss from
the quiet 145.8 mV (tt) is 4.2 mV from the four neighbours that the channel couples (k = 4) and 7.4 mV more
from the package under the other eleven (k = 15); at ss_hot 5.8 mV of it comes from the eleven. We take this
to be each edge of the drivers in phase lifting the die's VSSQ by its L di/dt, which a short burst puts
beside every victim bit. With PRBS7 aggressors from their own states the height stays within 143.8 to 147.2
mV at tt at every count, and the width falls from 0.91 UI to 0.74 UI with the two neighbours and to 0.71 UI
with more. Every point keeps at least 126.7 mV and 0.56 UI, above the specification's 70 mV and 0.40 UI. The
k = 15 PRBS7 point is bench `blocks`' own run: its worst lane (13) gives 143.32 mV at tt, as
`BLOCKS=wrmodel` gave on commit 7303b83 (run ssn-probe-tt).

`make ssn AGGR=15` ran again at tt on the clean clone of CI 3af6c1d, with the long nets and pad straps in
the write model's decks (`build/ssn/tt`, 706 CPU-s): 81 points of 6192 bits, the lowest eye 133.8 mV and
0.60 UI at 15 aggressors on bursts of 6, the quiet victim 145.4 mV and 0.91 UI, the largest VDDQ-VSSQ
bounce 39.0 mV pk-pk (bursts of 60) and the largest ZQ spread 2 LSB (bursts of 8); `doc/img/ssn.png` is
from this run.

The ZQ codes do not dither by more than 1 LSB with PRBS7 aggressors, but they do with bursts whose period
divides the word clock's 2 ns: 2 LSB at tt with n = 8 and at ss_hot with n = 1. There every decision sees
the aggressors at the same phase, because the sequencer lengthens its steps by whole word clocks, so the
code follows the aggressors' phase at the start (both offset signs give the same code at each phase). This
is the model's figure, and the specification's dither row is met with PRBS7 aggressors. In-phase bursts at
15 aggressors also move the die's VDDQ against the board's ground by up to 2.0 V peak-to-peak in the write
model (0.74 V with PRBS7), where, as in bench/pkg.sp, the leads are the rails' only return to the board. The
first tt run stopped on the ZQ model at n = 1, which found no steady state within 60 of the pattern's
periods; the fix and the run are in doc/failures.md.

### Wire loads

`make wireload X=2` ran from the clean clone of CI 3af6c1d (`build/wireload/X2`, schematic; the model's row is
the real-number model on parameters measured at the same point): the lane, the write model, delay, zqmodel
and offset at ss_hot and the lane at tt, each at wire_x = 1 and 2, every local net's load and every long
net's R and C scaled together. X = 2 gives what corner ss_wire2 gives, and no limit is missed there.

| figure | wire_x = 1 | wire_x = 2 | unit | corner |
|---|---|---|---|---|
| write eye height, transistors | 94.4 | 85.9 | mV | ss_hot |
| write eye width, transistors | 0.58 | 0.54 | UI | ss_hot |
| write eye height, model | 134.2 | 131.1 | mV | ss_hot |
| DQS delay step | 6.75 | 6.61 | ps | ss_hot |
| DQS delay range | 361.0 | 324.7 | ps | ss_hot |
| pull-up impedance after calibration, at the bump | 41.27 | 42.81 | ohm | ss_hot |
| pull-down impedance after calibration, at the bump | 40.31 | 41.13 | ohm | ss_hot |
| pull-up to pull-down mismatch | 2.36 | 4.10 | % | ss_hot |
| comparator offset, worst of 16 seeds | 3.64 | 3.61 | mV | ss_hot |
| ZQ calibration time, model | 1.461 | 1.461 | us | ss_hot |
| write energy | 0.373 | 0.420 | pJ/bit | tt |

`make wireload X=4` (same clone, `build/wireload/X4`) fails, and prints no table. The lane runs at neither
corner: at ss_hot its delays deck lost the strobe (an output crossing in the wrong sense for its strobe
edge), because the read spine's 80 um halves at four times their R and C no longer carry a 4 GHz strobe,
and at tt the clock leaf delayed the phases by more than a quarter period (149 ps), past what the leaf's
measurement takes. The other benches ran: pull-up impedance 45.88 ohm (limit 44) and pull-down 42.82 ohm,
mismatch 7.15 %, DQS delay step 6.38 ps and range 268.3 ps (DCD 3.65 ps), comparator offset 3.76 mV, ZQ
calibration time 1.471 us, and the model's write eye 124.4 mV and 0.71 UI, all at ss_hot.

## Tools the project needs

- `signoff`, the project's sign-off command: `signoff run signoff/lofzq.toml` runs every bench at the
  five locked corners and holds each figure to the specification. Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending` (printed by CI), which is where this design is today.
- ngspice 45 with OSDI (the kit's BSIM-CMG), Icarus Verilog 13, Verilator 5 (the write path's
  real-number model, whose convolutions are too slow in Icarus), Yosys with `read_slang` (the logic's
  synthesis check in `make test`), GNU make, Python 3.11 (`/opt/eda/bin/python3`, or `PYTHON_EXE`), and
  the ASAP7 kit under `$PDK_ROOT`. The Makefile builds its own Python environment, `build/venv`, with the
  packages of `requirements.txt` (numpy, pytest, matplotlib) before any target that needs it.

## Commands

| command | what it does |
|---|---|
| `make` | this table, from the Makefile's header |
| `make env` | the Python environment `build/venv` from `requirements.txt`, built when it is missing or older than the list; every target below builds it first and runs Python, and the benches that signoff starts, in it |
| `make test` | the project's own tests: the measurement code (`pytest tests`), the logic's unit benches in Icarus (zq_fsm and zq_cnt, prbs7, ser16to8, deser, regs, train, gate_edges, and the byte top phy_byte with a reset test) and a Yosys synthesis of each block and of phy_byte with no latch. This is the test command that `.ci/run` calls. |
| `make lane CORNER=ss TEMP=110` | PRBS7 through the transistor write path, channel and read path at that corner (tt; ss with 110 or 0; ff with 0; or a corner's name, e.g. `CORNER=ss_wire2`); first the logic on the models at that corner (ZQ codes, read training), then the deck on those codes; prints the codes used, bits, errors, eye, VDD bounce, energy and CPU seconds |
| `make zq RZQ=240` | ZQ calibration closed on the transistor comparator and replicas at tt, the pull-down and pull-up loops in two runs side by side (`ZQ_WHOLE=1`: one run); prints both codes and the model's beside them |
| `make zq RZQ=open` | the same with the ZQ pin open, in one run: the open flag, when it was raised, and the codes kept against the model's (`code_error_lsb`); a flag raised by one loop and not the other fails the bench |
| `make blocks CORNER=tt` | the leaf blocks' decks at one corner, but the delay line's and the ZQ model's; the write path's model at full width (model eye) and read training on the read path's model (read margin) |
| `make model-eye` | the write model's eye at ss_hot, sixteen lanes switching: `doc/img/model_write_eye_ss_hot.png` |
| `make training-plot` | read training on the read path's model at tt: `doc/img/training_trace_tt.png` |
| `make delay CORNER=tt` | the delay line's deck alone: DQS delay step and range, swing and DCD at every code |
| `make zqmodel CORNER=tt` | ZQ on the real-number model at that corner: the legs, the comparator and its input paths measured in transistors, 32 calibrations of the real logic on the model with 15 aggressors at random phase and 6 mV of offset of each sign, then the transistor driver at the codes found; prints impedances, mismatch, calibration time, dither |
| `make logic` | the logic in Icarus, self-checking: around the ZQ model (its parameters measured at tt in the same run), a bench-only ideal comparator, and the read path's model (trainings of a byte, cut windows at both ends of the line, an unskewed byte whose windows are all cut at ff_cold, two reads back to back at offsets 0 to 4 on five corners' read models), and the reset test; prints failures, checks, cases, reset_unknowns |
| `make offset CORNER=tt` | the comparator's input offset over 16 fixed mismatch seeds |
| `make plots` | the PNGs of `doc/img/` from fresh runs at tt (lane, `zq` with RZQ 240 ohm and open) and the floorplan |
| `make floorplan` | `doc/img/floorplan.png` from the table in `doc/floorplan.py`: the byte's slices, centre block and long nets (`doc/floorplan.md`) |
| `make signoff` | the whole sign-off run, as CI does |
| `make wireload X=2` | the wire loads and long nets at X times their estimate (X=2 is corner ss_wire2) against 1: the lane, the write model, delay, zqmodel and offset at ss_hot and the lane at tt, each through `signoff sim --at wire_x=1,X` into `build/wireload/X2/`, then one table of the figures at both (`tb/wireload.py`; it judges nothing). `WIRELOAD_BENCHES=delay` runs a part of it |
| `make ssn AGGR=15` | the write model at full width and the ZQ model against the count (0 to AGGR) and pattern of switching aggressors at a corner (`CORNER=` as for `make blocks`; bench `blocks` with `BLOCKS=ssn`, about 15 CPU-min): one table, `doc/img/ssn.png` at tt (`build/ssn/ssn_CORNER.png` at the others), raw results in `build/ssn/CORNER/` |
| `make datasheet RUN=<commit> SSN_RUNS='build/ssn/tt@<commit> ...' WIRELOAD_RUN=build/wireload/X2@<commit>` | `doc/datasheet.md` (`doc/datasheet.py`) from the last `signoff run`'s folder `build/signoff/lofzq` (its report.json, `spec/values.csv`, `spec/table.md` and the lane's and blocks' printed figures) and the sweeps' results: the rows' least, typical and greatest values over the corners, model or schematic, bits simulated, the write energy's parts, the sweeps' summaries, the plots and what is not met. RUN is the commit the run was made on (git must hold the run's hashed inputs at that commit); each sweep is named FOLDER@COMMIT, or `none` to leave it out. A missing or garbled input stops it and writes nothing. `doc/datasheet.md` is generated from CI 3af6c1d's run folder with `RUN=3af6c1d SSN_RUNS='build/ssn/tt@3af6c1d' WIRELOAD_RUN=build/wireload/X2@3af6c1d` |

`.ci/run`'s wall time on 8 cores, on a clean clone with an empty HOME, with this machine's faster ngspice
build: 814 s for commit b614da8, the final run (every figure the same as CI 3af6c1d's), 776 s for 0078479,
752 s for 7d42f32 and 1045 s for 3af6c1d; 6249 s for commit ea09dbe with the stock build (set-up and make test 262 s,
the specification's benches 5436 s, the three faults 551 s), and 5628 s for its landing. With the stock
build it is set by the transistor `zq` pull-up run (4573 CPU-s), against the 40 minutes aimed at:
not met. `.ci/run` installs what it uses (system packages if missing; the Python environment through
`make env`), runs `make test`, then `signoff run` on each configuration in `signoff/`, prints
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
| `doc/` | design conventions, the byte's floorplan and long nets, the design review, design failures, plots |
| `tests/` | pytest tests, `cases/` (inputs the project wrote), `fixtures/` (files from elsewhere), `faults/` (planted faults) |

## References

- Design of ZQ Calibration Circuit using Time domain Comparator (translated title; Journal of the Korea
  Institute of Electronic Communication Sciences, 2021): sections 2.1 to 2.4, the two loops, the VCO
  comparator with input filter capacitors, the clock generator that stops the VCOs, the counter.
- A 5.4 Gb/s Clock and Data Recovery Circuit for Graphic DRAM Interface (translated title; Journal of the
  Institute of Electronics Engineers of Korea, 2007): section 2, the half-rate bang-bang phase detector.

Channels are the project's own models, and no compliance with any standard is claimed.
