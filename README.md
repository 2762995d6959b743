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
```

## Results

Every figure below is from the schematic (transistor blocks with estimated wire loads, no layout) and
names the run that made it; none is from a model yet. `signoff/pending` lists every row not yet met,
with its reason.

| row (limit) | figure | corner | run |
|---|---|---|---|
| DQS delay step (at most 8 ps) | 4.13 ps | tt | `make delay CORNER=tt` |
| DQS delay range (at least 125 ps) | 224.9 ps | tt | `make delay CORNER=tt` |
| driver leg span G(63)/G(0), pull-up / pull-down (plan: at least 3.0 / 2.5) | 3.25 / 3.25 | tt | `make zqmodel CORNER=tt` |
| comparator decision at 1 mV (plan: at most 10 ns) | 0.61 ns | tt | `make zqmodel CORNER=tt` |

The lane's figures (bits, errors, eye, energy) and the transistor ZQ loop's are not yet available: no
run of either has ended within its CPU limit (see `doc/failures.md` and `signoff/pending`). Until the
real-number model and the logic exist, the lane's driver codes are those nearest to 240 ohm a leg in
`drv_leg`'s one-leg sweep, run at the lane's corner in the same run, and its delay codes come from the
delay paths' table measured in the same run.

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

`.ci/run` installs what it uses (system packages if missing; a Python virtual environment under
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
