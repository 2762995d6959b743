# Crossed corners

The five locked corners pair slow devices with slow passives and high temperature (ss_hot, ss_wire2,
ss_cold with rfac 1.15, cfac 1.1, RZQ 242.4 ohm) and fast devices with fast passives (ff_cold: rfac
0.85, cfac 0.9, RZQ 237.6 ohm). The specification's ranges (VDD 0.7 V and VDDQ 0.5 V each ±5 %,
0 to 110 °C, rfac 0.85 to 1.15, cfac 0.9 to 1.1, RZQ 237.6 to 242.4 ohm) also allow the four crossings
below. Each leaf block's deck was run once at each of them: the benches `blocks`, `delay`, `zqmodel`
and `offset` of `signoff/lofzq.toml`. The runs are pre-layout (schematics with estimated wire loads),
and `wire_x` is 1 at every crossing.

| crossing | process | temp | VDD | VDDQ | rfac | cfac | RZQ | reached from locked corner |
|---|---|---|---|---|---|---|---|---|
| A: slow devices, cold, fast passives | ss | 0 °C | 0.665 | 0.475 | 0.85 | 0.9 | 237.6 | ss_cold |
| B: fast devices, hot, low supplies | ff | 110 °C | 0.665 | 0.475 | 1.0 | 1.0 | 240 | ff_cold |
| C: slow devices, fast passives, hot | ss | 110 °C | 0.665 | 0.475 | 0.85 | 0.9 | 237.6 | ss_hot |
| D: fast devices, slow passives, cold | ff | 0 °C | 0.735 | 0.525 | 1.15 | 1.1 | 242.4 | ff_cold |

## How they were run

signoff reaches every crossing without a change to the locked limits or to `signoff/lofzq.toml`:
`signoff sim` takes a locked corner of the same process with `--corner` and sets its voltages,
temperature and parameters with `--at NAME=VALUE`, one `--at` for each (`signoff sim --help`; `signoff
help` has no topic `sim`). The header that signoff wrote for crossing B
(`build/signoff/w_x4_B/spec/offset/ff_cold_cfac_1.0_rfac_1.0_rzq_240.0_temp_110.0_vdd_0.665_vddq_0.475/header.spice`):

```
* ff_cold cfac=1.0 rfac=1.0 rzq=240.0 temp=110.0 vdd=0.665 vddq=0.475
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp 110.0
.param vdd=0.665
.param vddq=0.475
.param rfac=1.0
.param cfac=1.0
.param wire_x=1.0
.param rzq=240.0
```

The bench commands got the same values in their environment (`SIGNOFF_VDD=0.665`, `SIGNOFF_TEMP=110.0`,
`SIGNOFF_VDDQ=0.475`, ... read from the running `tb/offset.py`, which takes VDD from there). No
crossing needed `lofzq/run.py` with a header of its own.

Commands, one bench at a time per crossing (`-j 1`), two crossings at once:

    signoff sim signoff/lofzq.toml blocks delay zqmodel offset -j 1 --corner ss_cold --at rfac=0.85 --at cfac=0.9 --at rzq=237.6 --out build/signoff/w_x4_A
    signoff sim signoff/lofzq.toml blocks delay zqmodel offset -j 1 --corner ff_cold --at temp=110 --at vdd=0.665 --at vddq=0.475 --at rfac=1.0 --at cfac=1.0 --at rzq=240 --out build/signoff/w_x4_B
    signoff sim signoff/lofzq.toml blocks delay zqmodel offset -j 1 --corner ss_hot --at rfac=0.85 --at cfac=0.9 --at rzq=237.6 --out build/signoff/w_x4_C
    signoff sim signoff/lofzq.toml blocks delay zqmodel offset -j 1 --corner ff_cold --at rfac=1.15 --at cfac=1.1 --at rzq=242.4 --out build/signoff/w_x4_D

**Trees and commits.** A and B ran in the working tree at commit bc529df (clean when they started;
signoff read `signoff/lofzq.toml` then; commits 34ce001 and 5b1c3a1 came in while they ran). C and D, and the locked corners for comparison, ran in a
`git archive` export of commit 3165857, because by then the working tree held uncommitted changes to
`signoff/lofzq.toml` and `tb/blocks/`. Between the two commits the only changes in `spice/`, `tb/blocks/`,
`tb/blocks.py`, `tb/offset.*` and `lofzq/` are comment lines in `spice/zq_mux.sp` and `spice/zq_replica.sp`;
the netlists that signoff assembled and every deck that ran are the same in both (compared file by file
in the run folders, the `.include` lines of the run folder aside; the offset decks differ only in the
`.nodeset` taken from each corner's operating point). **zqmodel** at every crossing is the bench as
commits bc529df and 3165857 define it: `python3 tb/blocks.py zqmodel`, the legs (`tb/blocks/drv_leg.sp`)
and the comparator (`tb/blocks/tdcmp.sp`) measured at the corner; the real-number model and the logic
closing ZQ on it were not part of it, so its rows `impedance_*`, `pull_up_pull_down_mismatch`,
`zq_calibration_time` and `zq_code_dither` printed no figure, as at the locked corners.

**Decks added later.** `tb/blocks/lanes2.sp` and `tb/blocks/dqs_vdd.sp` came in with commit 0f47535,
after these runs. At A and B a draft of `lanes2.sp`, not committed and being edited during those runs,
stood in the working tree and ran in the `blocks` bench; its figures are left out (the draft gave 8 and
8 bit errors at B). Both committed decks were then run at the four crossings from an export of commit
52ca47e, e.g. `BLOCKS=lanes2,dqs_vdd signoff sim signoff/lofzq.toml blocks -j 1 --corner ss_cold --at
rfac=0.85 --at cfac=0.9 --at rzq=237.6 --out build/signoff/w_x4_N_A`, and `dqs_vdd` alone at the three
nearest locked corners (`--out build/signoff/w_x4_NL_CORNER`).

**Locked corners for comparison.** The README's results hold only some of the block figures, so
`blocks`, `delay` and `zqmodel` were run at ss_cold, ss_hot and ff_cold from the same export of
3165857 (`--out build/signoff/w_x4_L_CORNER`) and `offset` at ss_hot and ff_cold
(`build/signoff/w_x4_LO_CORNER`). Every figure that the README also holds came out equal to it at its
precision (delay step and range, delay-line DCD, comparator offset, decision at 1 mV, leg spans and
codes, serializer set-up and hold); ss_cold's offset was not run again and is the README's.

**CPU seconds** (ngspice's own, as each bench prints them; `total` is user + system of the whole
`signoff sim`, Python included, from `/usr/bin/time`). A and B ran while other work loaded the
machine more than during C and D, which accounts for most of their higher figures.

| run | blocks | delay | zqmodel | offset | total | wall |
|---|---|---|---|---|---|---|
| A | 332.4 (of which 100.1 the `lanes2` draft) | 70.2 | 34.1 | 125.4 | 566.1 | 9 min 26 s |
| B | 330.0 (of which 93.2 the `lanes2` draft) | 55.9 | 31.2 | 94.4 | 515.7 | 8 min 36 s |
| C | 164.6 | 46.4 | 23.4 | 87.7 | 325.3 | 5 min 25 s |
| D | 172.9 | 45.8 | 24.9 | 77.0 | 323.7 | 5 min 23 s |
| `lanes2` + `dqs_vdd` at A / B / C / D | 66.8 + 44.1 / 51.5 + 40.2 / 63.0 + 39.9 / 73.8 + 37.4 | | | | 112.8 / 93.6 / 104.4 / 113.0 | about 1 min 50 s each |
| locked ss_cold | 252.3 | 71.7 | 35.5 | | 362.1 | 6 min 2 s |
| locked ss_hot | 251.4 | 63.5 | 34.2 | 126.8 | 352.0 + 129.1 | |
| locked ff_cold | 233.1 | 56.1 | 31.3 | 89.3 | 323.5 + 91.3 | |
| `dqs_vdd` at ss_cold / ss_hot / ff_cold | 42.8 / 40.1 / 31.7 | | | | 44.3 / 41.6 / 33.3 | |

**dqs_rx after R4-1.** The receiver and its deck were rebuilt after these runs (no latch, a
constant-gm bias, and in the deck the bench DRAM's strobe through chan3 onto the ODT, `doc/failures.md`).
The table's dqs_rx rows are from its deck alone at commit dd6ccf9, at the four crossings (e.g.
`BLOCKS=dqs_rx signoff sim signoff/lofzq.toml blocks -j 1 --corner ss_cold --at rfac=0.85 --at cfac=0.9
--at rzq=237.6 --out build/signoff/dqsrx-x2-A`) and at the five locked corners (`-j 2 --corner
tt,ss_hot,ss_cold,ff_cold,ss_wire2 --out build/signoff/dqsrx-c5b`), 132 to 195 CPU-s a run. At
ss_wire2 it gives 41.2 / 35.9 ps at 150 / 300 mV, 43.9 ps on the channel's strobe and 0.74 ps of DCD.
The `dqs_vdd` rows below are still the earlier receiver's.

Besides these, two `dqs_rx` runs at ss_hot with one passive moved at a time (`BLOCKS=dqs_rx ...
--corner ss_hot --at rfac=0.85`, then `--at cfac=0.9`: 4.5 and 3.0 CPU-s) and four short transients of
the `dqs_rx` run decks of C and ss_hot with their `.control` replaced by node-level measures (in
`build/signoff/w_x4_diag_op/`, not timed; the deck itself takes 3 to 5 CPU-s). About 3550 CPU-s in all.

Every deck of every bench ran to its end at every crossing: no ngspice error, no failed measure, every
bench exited 0. signoff judged the rows that these benches carry: `dqs_delay_step`, `dqs_delay_range`,
`comparator_offset` and `comparator_offset_seeds` are met at all four crossings.

## Results

Limits are the specification's (locked rows); "plan" is the budget of the plan of record (architecture,
§3 and §5) or the deck's own pass figure. Locked-corner columns are from the runs above; the nearest
locked corner of A is ss_cold, of C ss_hot, of B and D ff_cold. A figure outside its limit or plan is in
**bold**.

| figure | limit or plan | A | ss_cold | C | ss_hot | B | D | ff_cold |
|---|---|---|---|---|---|---|---|---|
| **delay** (`tb/blocks/dly_line.sp`) | | | | | | | | |
| DQS delay step, ps | limit ≤ 8 | 5.02 | 6.33 | 5.36 | 6.77 | 3.64 | 3.41 | 2.65 |
| DQS delay range, ps | limit ≥ 125 | 268.9 | 338.5 | 287.5 | 361.1 | 197.1 | 179.3 | 142.2 |
| delay-line DCD, worst code, ps | plan ≤ 3 | 1.00 | 1.20 | 1.26 | 1.46 | 1.36 | 1.16 | 0.83 |
| delay-line swing, smallest over the codes, % | plan: full swing | 103.1 | 102.9 | 102.3 | 102.1 | 102.3 | 102.7 | 102.8 |
| delay at code 0, ps | | 155.5 | 157.7 | 168.9 | 171.2 | 117.7 | 98.6 | 97.4 |
| **offset** (`tb/offset.py`, 16 seeds) | | | | | | | | |
| comparator offset, worst of 16, mV | limit ≤ 6 | 2.55 | 2.67 (README) | 3.68 | 3.64 | 4.32 | 2.88 | 2.96 |
| comparator offset sigma over 16 seeds, mV | plan: sized for ≤ 1.5 | 1.26 | not run | **1.73** | **1.68** | **1.98** | 1.41 | 1.45 |
| **zqmodel** (`drv_leg.sp`, `tdcmp.sp`) | | | | | | | | |
| comparator decision at 1 mV, ns | plan ≤ 10 | 1.00 | 1.11 | 0.67 | 0.73 | 0.45 | 0.45 | 0.41 |
| decision right at ±1 mV; chop inverts it | 1 | 1; 1 | 1; 1 | 1; 1 | 1; 1 | 1; 1 | 1; 1 | 1; 1 |
| CLK_CN after outp settled, ps | > 0 (DR-1) | 55.4 | 55.4 | 58.2 | 58.2 | 42.8 | 36.2 | 36.1 |
| rings stop after decision, ps | plan ≤ 1000 | 46.3 | 46.3 | 50.9 | 50.9 | 39.8 | 33.7 | 33.7 |
| comparator power while the rings run, mW | plan ≤ 0.6 | 0.171 | 0.167 | 0.294 | 0.288 | 0.506 | **0.607** | **0.626** |
| comparator idle power, µW | | 0.13 | 0.14 | 1.73 | 1.73 | 3.52 | 0.16 | 0.15 |
| leg span G(63)/G(0), PU / PD | plan ≥ 3.0 / 2.5 | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 | 3.25 / 3.25 |
| G(0) x 240 ohm, PU / PD | deck ≤ 0.9 | 0.39 / 0.46 | 0.39 / 0.46 | 0.38 / 0.41 | 0.38 / 0.41 | 0.61 / 0.60 | 0.73 / 0.71 | 0.73 / 0.71 |
| G(63) x 240 ohm, PU / PD | deck ≥ 1.1 | 1.28 / 1.51 | 1.28 / 1.51 | 1.24 / 1.33 | 1.24 / 1.33 | 1.98 / 1.94 | 2.37 / 2.31 | 2.37 / 2.31 |
| leg code at 240 ohm, PU / PD | 0 to 63 | 43.2 / 32.3 | 43.2 / 32.3 | 45.4 / 40.2 | 45.4 / 40.2 | 18.0 / 18.8 | 10.5 / 11.4 | 10.5 / 11.4 |
| **blocks**: comparator parts | | | | | | | | |
| ring frequency at VDDQ/2, GHz | plan 2 to 4 | **1.63** | **1.46** | 2.84 | 2.55 | **4.45** | **4.18** | **4.64** |
| ring gain, %/mV | plan ≥ 0.5 | 1.49 | 1.48 | 0.93 | 0.92 | 0.94 | 1.18 | 1.20 |
| input filter time constant, ns | plan §5: 0.93 to 1.13 measured; 5 τ inside the 6 ns an 8 ns step leaves | 0.72 | 1.12 | 0.72 | 1.13 | 0.95 | **1.18** | 0.76 |
| phase detector decides a 2 ps lead | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| phase detector done, 2 ps / 0.2 ps lead, ps | plan: resolves | 101.9 / 78.2 | 101.9 / 78.2 | 110.9 / 84.6 | 110.9 / 84.6 | 80.7 / 63.6 | 65.7 / 52.1 | 65.7 / 52.1 |
| clock generator: rings stop after done, ps | plan ≤ 1000 | 49.2 | 49.2 | 53.3 | 53.3 | 40.3 | 33.8 | 33.8 |
| input select residual 8 ns after a switch, mV | plan §5 quotes 0.42 | 0.30 | 0.66 | 0.29 | 0.64 | 0.38 | 0.56 | 0.21 |
| input select static error, µV | | 35.6 | 85.0 | 32.4 | 78.2 | 28.6 | 34.1 | 12.1 |
| vref settling, ns; worst ratio error, % | plan < 40; exact | 7.8; 0.012 | 12.9; 0.009 | 7.8; 0.012 | 12.9; 0.009 | 10.2; 0.010 | 12.9; 0.009 | 7.8; 0.012 |
| **blocks**: write path | | | | | | | | |
| serializer set-up / hold against the mux windows, worst, ps | plan ≥ 60 | 235.2 / 136.5 | 235.2 / 136.5 | 234.0 / 137.1 | 234.0 / 137.1 | 238.1 / 134.0 | 240.0 / 132.6 | 240.0 / 132.6 |
| serializer bits wrong (of 24); retime8 (of 24) | 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| mux4to1 DCD, ps | plan ≤ 4 | 0.75 | 0.75 | 1.18 | 1.18 | 0.08 | 0.12 | 0.12 |
| clkbuf skew / 20-80 % edge, ps | plan ≤ 3 / ≤ 25 | 0.92 / 6.5 | 0.92 / 6.5 | 1.04 / 7.8 | 1.04 / 7.8 | 0.91 / 5.8 | 0.77 / 4.7 | 0.77 / 4.7 |
| div2: two lanes' ck1g skew after reset, ps | | 0.002 | 0.002 | 0.003 | 0.003 | 0.001 | 0.001 | 0.001 |
| `lanes2` (commit 52ca47e): UIs alike of 16; bit errors a / b | 16; 0 / 0 | 16; 0 / 0 | | 16; 0 / 0 | | 16; 0 / 0 | 16; 0 / 0 | |
| pre-driver gate edge, worst, ps | plan ≤ 20 | 13.4 | 13.3 | 16.1 | 16.1 | 13.5 | 11.1 | 11.2 |
| pad DCD (1010), ps; glitch-free while loading | —; 1 | -0.62; 1 | -0.43; 1 | -0.66; 1 | -0.52; 1 | 0.32; 1 | 0.57; 1 | 0.39; 1 |
| pad swing at code 24, mV | | 223.8 | 223.6 | 218.9 | 218.7 | 266.7 | 316.8 | 317.7 |
| codereg settling at the bus's far end, ps | deck < 600 | 307.5 | 365.6 | 335.7 | 398.6 | 261.4 | 247.5 | 205.0 |
| **blocks**: read path | | | | | | | | |
| dqs_rx (commit dd6ccf9): channel strobe edges passed by out and by outb, of 28 | 28 | 28 | 28 | 28 | 28 | 28 | 28 | 28 |
| dqs_rx delay at 150 / 300 mV, ps | plan ≤ 60 at ss_wire2, change ≤ 10 | 32.3 / 28.3 | 34.3 / 30.2 | 36.8 / 32.1 | 37.9 / 32.9 | 30.1 / 26.0 | 28.7 / 25.2 | 25.8 / 22.4 |
| dqs_rx delay on the channel's strobe; its first edge, ps | | 33.6; 34.3 | 35.8; 37.5 | 38.9; 40.3 | 40.1; 42.7 | 31.4; 34.4 | 28.8; 30.7 | 25.7; 27.3 |
| dqs_rx DCD, worst of out and outb over the three strobes, ps | plan ≤ 3 | 2.27 | 0.67 | 2.46 | 0.51 | 1.75 | 0.93 | 0.51 |
| dqs_rx toggles through the closed gate | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read-DQS path delay at code 0 / 63, ps (`dqs_vdd`, commit 52ca47e) | | 208.2 / 477.6 | 207.7 / 546.7 | 245.7 / 533.7 | 239.8 / 601.0 | 166.5 / 364.2 | 134.9 / 314.8 | 135.0 / 277.5 |
| read-DQS path delay against VDD, worst, ps/mV | (R3-5: carried by the model) | 0.94 | 1.11 | 0.83 | 1.02 | 0.60 | 0.45 | 0.38 |
| slicer offset, mV | plan ≤ 10 | 0.01 | 0.01 | -0.49 | -0.47 | -0.44 | -0.44 | -0.44 |
| slicer clock to q, ps; kick on the vref tap, mV | | 47.4; 0.25 | 47.4; 0.22 | 51.2; 0.26 | 51.2; 0.22 | 39.1; 0.32 | 31.7; 0.36 | 31.7; 0.44 |
| demux bits wrong (of 28) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Figures that hold no passive (clkbuf, div2, retime8, ser8to4, mux4to1, the phase detector, the clock
generator, the legs) come out equal at a crossing and its locked corner of the same devices,
temperature and supplies (A and ss_cold, C and ss_hot, D and ff_cold): only B moves them.

## What fails there, and why

No specification limit fails at any crossing. The plan's budgets are missed in four figures (1 to 4),
three of them (1 to 3) at a locked corner as well; the crossings set new extremes in 1, 4 and 5.

1. **Comparator offset at B, 4.32 mV worst and 1.98 mV sigma** (limit 6 mV; plan: sized for 1.5 mV
   sigma; ff_cold 2.96 and 1.45). The largest offset of these runs and of the README's, with 1.7 mV
   left to the limit. Cause, from the runs: the locked set holds 110 °C only with slow devices; at
   110 °C the rings' gain falls to 0.92 to 0.94 %/mV (against 1.18 to 1.49 cold), and from ff_cold to B
   the seeds with the largest offsets grow 1.4 to 1.6 times (seed 4: 2.96 to 4.21 mV, seed 7: 2.77 to
   4.32, seed 3: -1.71 to -2.74; seed 15 stays at 2.05) and the sigma 1.37 times, as the worst grows
   from ss_cold to ss_hot (2.67 to 3.64 mV, README). The plan's 1.5 mV sigma is also missed at C (1.73)
   and at the locked ss_hot (1.68). Mend I would make: no circuit change for the limit, which holds, and
   the chop of DR-3 removes the offset from the ZQ codes; add B (ff, 110 °C, low supplies) to the
   offset bench's corners so that its worst case is watched, and restate the plan's sigma as measured
   (1.3 to 2.0 mV). Meeting 1.5 mV at B would need about (1.98/1.5)² = 1.7 times the fins of the ring
   devices that carry the offset (`spice/tdc_vco.sp`: the starving stacks first), which the running
   power (2) does not allow at the same current density.
2. **Comparator running power at D, 0.607 mW** (plan 0.6). Not new: the locked ff_cold gives 0.626 mW
   (recorded in `doc/failures.md` as 0.63 mW after the rings' output-inverter fix); D lies below it,
   its slow capacitors slowing the rings (4.18 against 4.64 GHz). Mend as for ff_cold: a lower stack
   current at ff (the rings' power and frequency fall together, and the gain at ff is 1.2 %/mV against
   the plan's 0.5).
3. **Ring frequency outside 2 to 4 GHz at A (1.63), B (4.45) and D (4.18)**. Not new: the locked ss_cold
   (1.46) and ff_cold (4.64) lie farther out; every crossing falls between locked corners. The figures
   the band serves hold everywhere (decision at 1 mV within 1.11 ns against 10, gain at least 0.92
   %/mV against 0.5, the rings stopped within 53 ps). Mend: restate the plan's band against those
   figures; holding 2 to 4 GHz would need a stack bias that tracks process.
4. **Input filter time constant at D, 1.18 ns** (plan §5 states 0.93 to 1.13 ns, and counts on 5 τ
   inside the 6 ns that an 8 ns step leaves). A true crossing: the filter is R (1.2 kohm x rfac plus
   RZQ/2) into C (0.6 pF x cfac plus the starving stacks' gates), and the stacks' gate load is larger on
   ff devices (about 125 fF against about 87 fF on ss, worked back from the measured τ as one R-C pole);
   the locked set holds slow passives only with ss devices. 5 τ = 5.9 ns, still inside 6 ns; a 2.4 mV
   one-LSB step leaves about 0.015 mV after 6 ns (0.012 mV at ss_hot; the plan's text says 0.01 mV).
   Mend: none needed for the decision; restate the plan's range as 0.72 to 1.18 ns.
5. **dqs_rx at C, before R4-1's fix: 80.6 ps delay (+8.2 ps on ss_hot) and 2.26 ps DCD.** That
   receiver's tail came from a 10 kohm bias resistor (rfac 0.85 alone gave 80.9 ps and 2.26 ps at
   ss_hot, cfac 0.9 alone 72.3 ps and 1.75 ps). Its replacement takes its tail from a constant-gm loop,
   and its worst DCD now sits at the crossings: 2.46 ps at C and 2.27 ps at A against 0.51 and 0.67 ps
   at ss_hot and ss_cold, both with fast passives (more bias current). Without the quarter-strength
   coupling of its first inverters it reached 4.4 ps at A and 4.0 ps at B (commit ad5a214). Its delay at
   C is 36.8 ps at 150 mV, 1.1 ps less than at ss_hot.

Other moves, all inside their limits and budgets: the leg code at 240 ohm at B, 18.0 / 18.8, between
ff_cold's and tt's (hot fast devices need more code than cold ones); the comparator's leakage at B,
3.5 µW with the rings stopped (twice ss_hot's); codereg's settling, faster with fast passives (A, C)
and slower with slow ones (D: 247.5 against 205.0 ps), 398.6 ps at ss_hot staying the largest of these
runs; the input select's residual at D, 0.56 against ff_cold's 0.21 mV, below ss_cold's 0.66. The delay
line's worst cases stay at the locked corners: its step is largest at ss_hot (cfac 1.1) and its range
smallest at ff_cold (cfac 0.9); fast passives shrink the step at A and C, slow ones widen the range at
D.

## Not run

The benches `lane` and `zq` were not run at the crossings (about 50 and 25 CPU-min a corner), and
neither was the `zqmodel` bench that closes ZQ on the real-number model, which came after these runs.
The lane's read at C, which the earlier dqs_rx finding asked for, was not run either. ss_wire2's doubled
wire load was not crossed with anything.
