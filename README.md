# Lofzq

Lofzq is the DQ/DQS slice of a memory-controller PHY in the style of LPDDR5 at 8 Gb/s per pin, for a
controller on an ASAP7 SoC: a transistor-level write path, read path and ZQ calibration, the ZQ
logic in SystemVerilog, and (to come) the rest of the controller and real-number SystemVerilog models
that close its loops at 16 bits. It is a pre-layout design on ASAP7's predictive 0.7 V FinFET models: VDD 0.7 V and VDDQ 0.5 V,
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
 zq_fsm, zq_cnt (rtl/) ◄── tdcmp: chop switches, 2 x tdc_vco, tdc_pd, tdc_clkgen ◄── zq_mux ◄── ZQ pad (RZQ to VDDQ) / zq_replica (drv_leg)
 vref: VDDQ/4, VDDQ/2, 3 VDDQ/4                      package: VDDQ/VSSQ 0.25 nH + 20 mohm, 8 nF + 0.25 ohm on die, loaded by 16 drivers
 codereg (one per byte): codes staged, loaded while every oe and odt of the byte is off ──code bus──► the 18 predrv
```

## Results

Every figure below is from the schematic (transistor blocks with estimated wire loads, no layout; no
figure is from a model yet) and names the run that made it. **CI** is `.ci/run` on a clean clone of
commit c6dd86f with an empty HOME (8 cores, `signoff run signoff/lofzq.toml`, five locked corners;
SIGNOFF OPEN, the planted delay-cell fault caught). `signoff/pending` lists every row not yet met, with
its reason.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 | run |
|---|---|---|---|---|---|---|
| DQS delay step (at most 8 ps) | 4.13 | 6.77 | 6.33 | 2.65 | 6.65 | CI, bench `delay` |
| DQS delay range (at least 125 ps) | 224.9 | 361.1 | 338.5 | 142.2 | 324.6 | CI, bench `delay` |
| delay line DCD, worst code (plan: at most 3 ps) | 1.22 | 1.46 | 1.20 | 0.83 | 1.98 | CI, bench `delay` |
| comparator offset, worst of 16 seeds (at most 6 mV) | 2.93 | 3.64 | 2.67 | 2.96 | 3.61 | CI, bench `offset` |
| comparator decision at 1 mV (plan: at most 10 ns) | 0.61 | 0.73 | 1.11 | 0.41 | 0.76 | CI, bench `zqmodel` |
| leg span G(63)/G(0), PU / PD (plan: at least 3.0 / 2.5) | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 | CI, bench `zqmodel` |
| leg code at 240 ohm, PU / PD (0 to 63) | 24.6 / 21.9 | 45.4 / 40.2 | 43.2 / 32.3 | 10.5 / 11.4 | 45.4 / 40.2 | CI, bench `zqmodel` |
| serializer set-up / hold against the mux windows, worst (plan: at least 60 ps) | 238 / 134 | 234 / 137 | 235 / 137 | 240 / 133 | 230 / 141 | CI, bench `blocks` |
| ZQ calibration on the transistor loop, 15 aggressors (at most 2 us) | 0.513 us (PD 23, PU 27) | | | | | CI, bench `zq` (row `zq_transistor_loop_time`, at tt only) |
| RZQ open: zq_open raised after enable | 0.489 us | | | | | the zq bench at tt with `ZQ_RZQ=open` (`make zq RZQ=open`) on the tree of commit dfa2618 |

The lane (bench `lane`: PRBS7 written through the transistor write path, channel and package with the
two neighbours and 13 more aggressors switching, captured by the DRAM on its DQS, read back through ODT,
`dqs_rx`, the delay line, slicers and demuxes after a turnaround; 272 bits in three runs of one deck,
2635 FinFETs), CI (the same figures came from `signoff sim signoff/lofzq.toml lane --corner C` at each
corner on the tree of commit 26c5390), schematic:

| lane figure (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 |
|---|---|---|---|---|---|
| bits compared, both directions (at least 254) | 272 | 272 | 272 | 272 | 272 |
| bit errors (0): writes / reads | 0 / 0 | 0 / 6 | 0 / 0 | 0 / 0 | 0 / 11 |
| write eye height at the DRAM pad, 128 bits (at least 70 mV) | 115.1 | 97.0 | 95.6 | 128.6 | 88.6 |
| write eye width (at least 0.40 UI) | 0.61 | 0.61 | 0.63 | 0.60 | 0.59 |
| write energy (at most 1.0 pJ/bit; the row is at tt) | 0.317 | 0.289 | 0.283 | 0.345 | 0.294 |
| driver codes PU / PD (drv_leg's sweep at the corner) | 25 / 22 | 45 / 40 | 43 / 32 | 10 / 11 | 45 / 40 |
| lane CPU-s in CI: code update / eye / read runs | 624 / 1379 / 1134 | 543 / 1182 / 1067 | 591 / 1347 / 1119 | 680 / 1466 / 1164 | 535 / 1149 / 1042 |

The reads at ss_hot and ss_wire2 have errors scattered through the burst: the read strobe is not centred
there (`signoff/pending`, row `prbs_corners`). The write eye at tt, from the eye run above:
`doc/img/write_eye_tt.png` (128 bits, 15 aggressors; the plot names its height and width). Until the
real-number model and the logic exist, the lane's driver codes are those nearest to 240 ohm a leg in
`drv_leg`'s one-leg sweep, run at the lane's corner in the same run, and its delay codes come from the
delay paths' table measured in the same run. The energy counts the victim's write path and a quarter of
the write-DQS path per bit; the byte's code register (`codereg`) is static during a burst and not counted.

CPU seconds of each bench at each corner in the CI run (one ngspice thread a deck; the machine was
loaded with every bench at once, which raises CPU seconds by a third to a half against a run alone):

| bench | tt | ss_hot | ss_cold | ff_cold | ss_wire2 |
|---|---|---|---|---|---|
| `lane` (its checks, driver codes and delay table included) | 3266 | 2937 | 3184 | 3437 | 2868 |
| `zq` (tt only) | 1523 | | | | |
| `blocks` | 277 | 265 | 285 | 1017 | 296 |
| `delay` | 99 | 76 | 89 | 89 | 78 |
| `zqmodel` | 34 | 34 | 33 | 34 | 32 |
| `offset` | 90 | 114 | 143 | 100 | 139 |

The lane costs about 50 CPU-min a corner against the plan's 12 (`doc/failures.md`); it sets CI's wall
time. Of `blocks` at ff_cold, 799 CPU-s were the driver's impedance deck, mended after this run (0.9
CPU-s at ff_cold with the same impedances, `BLOCKS=drv signoff sim signoff/lofzq.toml blocks`). The transistor `zq` loop takes about 3 CPU-s a simulated ns. The ZQ codes against comparator
steps, from the zq bench at tt with RZQ 240 ohm and open on the tree of commit dfa2618:
`doc/img/zq_codes.png`.

## Tools the project needs

- `signoff`, the project's sign-off command: `signoff run signoff/lofzq.toml` runs every bench at the
  five locked corners and holds each figure to the specification. Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending` (printed by CI), which is where this design is today.
- ngspice 45 with OSDI (the kit's BSIM-CMG), Icarus Verilog 13, GNU make, Python 3.11 with the packages
  of `requirements.txt` (numpy, pytest, matplotlib), and the ASAP7 kit under `$PDK_ROOT`.

## Commands

| command | what it does |
|---|---|
| `make test` | the project's own tests: the measurement code (`pytest tests`) and the ZQ logic's unit bench in Icarus. This is the test command that `.ci/run` calls. |
| `make lane CORNER=ss TEMP=110` | PRBS7 through the transistor write path, channel and read path at that corner (tt; ss with 110 or 0; ff with 0; or a corner's name, e.g. `CORNER=ss_wire2`); prints bits, errors, eye, energy and CPU seconds |
| `make zq RZQ=240` | ZQ calibration closed on the transistor comparator and replicas at tt; prints both codes |
| `make zq RZQ=open` | the same with the ZQ pin open: the open flag and when it was raised |
| `make blocks CORNER=tt` | the leaf blocks' decks at one corner, but the delay line's and the ZQ model's |
| `make delay CORNER=tt` | the delay line's deck alone: DQS delay step and range, swing and DCD at every code |
| `make zqmodel CORNER=tt` | what the ZQ model needs measured at the corner: the driver leg's conductance per code, the comparator (the model itself is not built yet) |
| `make offset CORNER=tt` | the comparator's input offset over 16 fixed mismatch seeds |
| `make plots` | the PNGs of `doc/img/` from fresh runs at tt (lane, `zq` with RZQ 240 ohm and open) |
| `make signoff` | the whole sign-off run, as CI does |
| `make ssn AGGR=15`, `make wireload X=2`, `make datasheet` | not built yet (they say so and fail) |

`.ci/run`'s wall time on 8 cores, on a clean clone of commit c6dd86f: 3534 s, set by the lane's runs
(the aim is 30 minutes). `.ci/run` installs what it uses (system packages if missing; a Python virtual environment under
`build/`), runs `make test`, then `signoff run` on each configuration in `signoff/`, prints
`signoff/pending` and its wall time, and fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

| folder | holds |
|---|---|
| `spice/` | the IP, one block a file, each size with its reason beside it |
| `bench/` | bench-only models: coupled channel, package, DRAM, sources, each with a check deck |
| `tb/` | bench commands (`blocks.py` for `blocks`, `delay` and `zqmodel`; `lane.py`, `zq.py`, `offset.py`), their decks, the plot scripts, and `tb/blocks/` (one deck a leaf block) |
| `lofzq/` | the project's Python: deck runner, waveform reader, measurements (bit compare, eye, delay, impedance, energy, ...) |
| `rtl/`, `tb/rtl/` | the ZQ logic and its unit bench |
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
