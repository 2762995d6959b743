# The transistor lane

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
both double at ss_wire2. CI 815cabe (`.ci/run` on a clean clone, 8 cores), schematic:

| lane figure (limit) | tt | ss_hot | ss_cold | ff_cold | ss_wire2 |
|---|---|---|---|---|---|
| bits compared at the trained offsets, both directions (at least 254) | 256 | 256 | 256 | 256 | 256 |
| bit errors (0) | 0 | 0 | 0 | 0 | 0 |
| write eye height at the DRAM pad, 128 bits, 15 aggressors ahead of the victim by mux4to1's delay (at least 70 mV) | 111.0 | 94.4 | 91.7 | 126.2 | 85.9 |
| write eye width, the same (at least 0.40 UI) | 0.61 | 0.58 | 0.61 | 0.61 | 0.54 |
| die VDD bounce over the eye burst, pk-pk (mV) | 6.5 | 6.2 | 6.0 | 6.3 | 6.3 |
| write energy (at most 1.0 pJ/bit; the row is at tt) | 0.373 | 0.341 | 0.334 | 0.412 | 0.378 |
| **model** on the eye run's own bits and codes: write eye height (mV) | 116.5 | 99.7 | 103.3 | 128.0 | 90.9 |
| model against transistors on the write eye height (at most 20 %) | 4.9 | 5.6 | 12.7 | 1.5 | 5.8 |
| codes from the logic on the models: driver PU / PD | 26 / 23 | 46 / 41 | 44 / 33 | 12 / 13 | 46 / 41 |
| read delay code and offset; gate UIs; write-DQS code and launch (UI early) | 31, 2; 8..54; 15, 1 | 29, 1; 8..54; 23, 2 | 35, 1; 8..54; 27, 2 | 13, 3; 8..54; 38, 1 | 31, 0; 8..54; 11, 2 |
| last word of each read: settled before wclk rises, worst of two reads (ps) | 236 | 229 | 231 | 239 | 222 |
| word bus at retime8: set-up / hold, worst of eight bits (ps) | 780 / 210 | 708 / 258 | 728 / 254 | 822 / 174 | 409 / 532 |
| clock leaf's delay at the clkbufs (ps) | 35.5 | 45.0 | 42.2 | 29.9 | 83.0 |
| CPU seconds: codes; the three runs | 322; 1346 | 325; 1302 | 324; 1332 | 335; 1562 | 320; 1248 |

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

## Crossed corners

Crossed corners (slow devices cold with fast passives, fast devices hot at low supply, and slow or fast
devices with the other passives), outside CI: every block's deck of `blocks`, `delay`, `zqmodel` and
`offset` ran at each and no limit failed, and the new `dqs_rx` passed 28 of 28 channel strobe edges at
each (DCD at most 2.46 ps); the budgets they move are listed in `doc/crossed_corners.md`.

## CPU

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
