# Design failures

Each failure met while building Lofzq: what failed, its cause, its fix. Newest last.

## Benches and tools

- **A deck's figures came out as `Error: RHS invalid`.** Cause: corner parameters (`.param vddq`) are
  not vectors in ngspice's control language, and `.meas` lines outside `.control` ran a second analysis
  whose results the control block could not see. Fix: `.csparam vddq_c = {vddq}` and `meas` inside
  `.control` after `run` (doc/conventions.md).
- **The blocks bench printed ngspice's own measure lines as figures.** Cause: the figure pattern took
  any `name = number`, and `meas` prints its result in that shape. Fix: a figure is a line with one space
  each side of `=`, as `echo` writes it; `meas` pads with several (lofzq/run.py).
- **A kit inverter in a test block gave a constant output.** Cause: it was wired in the `.cdl` port order
  (`A VDD VSS Y`); the kit's `.sp`, which is what is simulated, orders `VSS VDD A Y`, and the order
  differs between cells. Fix: ports are read from the `.sp` for each cell (doc/conventions.md).
- **`make test` on a clean clone stopped at "No module named pytest".** Cause: only `.ci/run` built the
  Python environment, so the README's commands did not do their own set-up. Fix: the Makefile builds
  `build/venv` from `requirements.txt` (`make env`) before every target that needs it, and runs Python and
  signoff's benches with its `bin` first on PATH; `.ci/run` calls `make env`. On a clean clone of commit
  7dd7fd1 with an empty HOME and no project packages on PATH, `make test` built it and passed (742 tests,
  every unit bench and synthesis).

## Measurement code (lofzq/)

- **The tests could not see a pJ or ps error.** A planted wrong power at the start of the energy window
  (0.6475 pJ for 0.7 pJ) still passed. Cause: `pytest.approx` allows an absolute 1e-12 by default,
  larger than any pJ or ps figure. Fix: the tests compare with `approx(rel=1e-9, abs=0)` unless they give
  their own tolerance.
- **An eye folded at twice the UI still looked open** (0.44 UI). Cause: PRBS7 taken every second bit is
  the same sequence shifted, so a fold at 2 UI reads a valid pattern. Fix: the test folds at 1.1 and 0.5 UI;
  a PRBS eye alone cannot catch a UI exactly twice too long.
- **The test of the PRBS state's bit order passed with the order reversed.** Cause: its 7-bit window
  `0001000` is a palindrome. Fix: the window `0100000`.
- **A zero delay came out as a whole period.** Cause: the next output crossing was taken strictly after
  the input's. Fix: at or after it, with a test that a wave against itself gives 0.
- **waves.py took a blank line as a row and kept the last of two columns of one name.** Fix: blank lines
  are dropped before the row count, and a repeated name raises.
- **The read's last word settled 296 ps after wclk rose at tt** (lofzq/last_word.py on the waves of the
  CI run of commit 3fc3d5b, second read). Cause: the data outputs were taken against ground, and when
  the ODT turns off the die's VSS moves by some 80 mV, which took every output across 10 % of VDD. Fix:
  the lane gives the measurement its data against v(vss_d).
- **The lane stopped at ss_hot before training, on a channel a little lossier than chan3.** In that run
  of the transistor lane (schematic), the first DQ edge after the read preamble lay 27.5 ps from its
  strobe crossing, past the 27.07 ps pairing guard (a quarter of the least strobe spacing), and the read
  delay measurement (lofzq.centring.data_to_clock_delays) refused the whole run, though no figure uses
  that edge. Fix: the guard holds only the edges the lane averages (`use`), the others' delays are NaN,
  and a used edge that cannot be paired fails with its number, its time and the strobe crossing. Delays
  of the used edges are unchanged (tests/test_centring.py). The lane has not been rerun on that channel.

## Read path (dqs_rx, dqs_buf and dqs_spine, slicer, demux)

- **Kit flip-flops as loads made the slicer deck ten times slower** (56 to 578 CPU-s for 23 ns). Cause: the
  kit's `.sp` cells carry their extracted RC, about 100 nodes a flop. Fix: the demux uses hand-written static
  transmission-gate flops; decks print at 2 to 3 ps.
- **The first dqs_rx had 48 ps of DCD at tt.** Cause: a resistor-loaded PMOS pair into inverters left its
  common mode (0.24 V) below the inverter threshold, the gating NOR pulled up slowly on one side, and a
  cross-coupled stage stuck mid-rail when both sides pulled one way. Fix: the pair's currents converted
  through mirrors so each node switches at the differential crossing; gating by a tail switch and clamps.
- **The second dqs_rx had 8.5 ps of DCD, and the mirror ratio was too sensitive to trim** (25% moved it
  from +8.5 to -22.7 ps). Cause: each node rose through two mirrors and fell through one. Fix: the first
  inverters cross-coupled, so every output edge has one slow and one fast side (2-fin coupling: 1.9 ps at
  ss_wire2).
- **A deck stopped with "ambiguous output redirect".** Cause: `>` inside `let` or `if` is a redirect in
  ngspice's control language. Fix: `gt`.
- **The demux deck stopped with "Timestep too small" at a 5 ps print step.** Fix: a 3 ps print step (the
  figures equal those at 2 ps at tt).
- **dqs_rx swallowed the first preamble toggles at ss_hot and ss_wire2 (R4-1)**: 104 of 106 strobe edges
  in the lane, and 82 ps of delay at ss_wire2 on the blocks deck's ideal ±170 mV strobe. Cause: its
  cross-coupled first inverters were a latch at the forward devices' strength, whose hysteresis the mirror
  nodes beat only once the strobe's swing had built up, and its tail came from 10 kohm off a PMOS diode,
  which fell with slow devices, 110 °C, VDD −5 % and rfac 1.15 together. Fix: no latch. yt and yc are
  current comparators (a 1:1 copy of one side's current against half the tail), and the tail and
  half-tail sources mirror a constant-gm loop (3 kohm x rfac, 4:1, with a start-up). The blocks deck now drives it with the bench DRAM's strobe through chan3 onto
  the ODT: 28 of 28 edges passed from the first preamble toggle at the five corners, 43.9 ps on that
  strobe at ss_wire2, 41.2 ps at 150 mV and 35.9 ps at 300 mV, DCD at most 0.74 ps (`signoff sim`,
  BLOCKS=dqs_rx, commit dd6ccf9). In the lane's delays deck no strobe edge is swallowed any more at
  ss_hot and ss_wire2 (rdqs_wake_edges 0, commits ad5a214 and dd6ccf9).
- **The half-tail sources on a switched supply lost 70 mV and leaked while gated.** The first version fed
  the tail and the half-tail sources through a 24-fin PMOS switch: 69 mV dropped across it at ss_wire2,
  and while the gate was closed the source on yc (clamped to VDD) conducted backwards into the floating
  supply node, 27 µA through the pair. Fix: no switch. The sources' gate line follows pb through an NMOS
  while the gate is open and is pulled to VDD while it is closed.
- **outb came back high 107 ps after the gate closed at ss_wire2**, inside the deck's closed-gate window,
  which counted one toggle. Cause: one 1+1-fin inverter drove both the 48-fin switch and the clamp logic,
  and the clamp on yc sat two gate delays behind the gate while the mirror under it still ran. Fix: the
  clamps on yt and on c1 (which sets outb high without waiting for yc) are driven by a NAND of the gate
  and its delayed copy with a 3-fin pull-up, so they act one gate delay after closing and let go two
  after opening. outb then rose 33 ps after the gate's edge at ss_wire2 (commit ad5a214).
- **dqs_rx's DCD moved 5.5 ps for one fin of its first inverter** (2:2 gave −2.9 ps and 2:3 gave +2.6 ps
  at ss_wire2, runs of the receiver alone on the 150 mV strobe). Cause: yt and yc rest at a level set by two drains rather than at the inverter's
  threshold, and move slowly near it. Fix: a 4:5 inverter, −0.8 to +1.5 ps over the corners.
- **dqs_rx's DCD reached 4.0 and 4.4 ps at two crossed corners** (ff, 110 °C, VDD −5 %, and ss, 0 °C,
  rfac 0.85, cfac 0.9; at most 1.5 ps at the five locked corners; `signoff sim`, BLOCKS=dqs_rx, commit
  ad5a214). Cause: yt and yc rise on the half-tail source and fall on the mirrored pair current, and the
  balance of the two moves with the devices' speed and with the bias current, so out and outb err by
  equal and opposite amounts (−4.0 and +3.8 ps at the first). A 20 kohm feedback resistor around each
  first inverter, which holds yt at that inverter's threshold, moved both corners alike and left 4 to
  5 ps between them on the 150 mV strobe (runs of the receiver alone). Fix: t1 and c1 cross-coupled at a
  quarter of the first inverters' strength (1+1 fins against 4+5), which draws out and outb together:
  DCD 2.27, 1.75, 2.46 and 0.93 ps at the four crossings and 0.38 to 0.74 ps at the locked corners
  (commit dd6ccf9), for about 2 ps more delay.
- **The dqs_rx deck's sweep of the ODT code stalled** in gmin stepping at every code (8 minutes, then a
  failure at code 38). Cause: the sweep solved the whole deck at each code. Fix: the deck's supplies
  are set to 0 V for the sweep, so that only the measured leg is powered, and restored for the
  transient.
- **A `wrdata` line failed on a node named `gt`**, which the control language reads as its comparison.
  Fix: the gate deck's nodes are named xt, xc and xg.
- **The read strobe's spine did not carry 4 GHz at ss_wire2.** dqs_rx's output drives one buffer per half
  byte onto 160 um of M7 (4 tracks), tapped at 40, 80, 120 and 160 um by the DQ slices' delay lines. From
  one two-inverter buffer the far tap swung 0.18 to 0.42 V of 0.665 V with 32 output fins, and 0.14 to
  0.50 V with 128 (schematic, a sizing deck at ss_wire2 outside the benches). Cause: the wire's own R C is
  189 ps at wire_x = 2, against a 125 ps half period. R and C both double there, and more tracks leave
  their product unchanged. Fix: a second dqs_buf at the 80 um tap (spice/dqs_spine.sp), so each half has
  a quarter of that R C. The far tap then swings 92 % of VDD at ss_wire2 (52 ps 20-80 %, the first edge
  out of the preamble 2.5 ps late) and 101 % at tt (schematic, tb/blocks/dqs_buf.sp, runs
  blockswire-blocks-ss_wire2 and blockswire-blocks-tt on commit f7fd12d).
- **The spine's far tap had 14 ps of DCD at ss_wire2** with 48 fins on both sides of dqs_buf's output
  stage (sizing deck). Cause: the far tap swings short of the rails, and the weaker PMOS at ss and 110 C
  leaves the middle of its swing below VDD/2. Fix: 56 PMOS fins, -0.6 ps at ss_wire2 and -2.5 ps at tt
  (same runs).
- **The spine made the read strobe's delay more sensitive to VDD.** With dqs_buf in LVT, dqs_vdd's slope
  at code 63 rose from 1.13 to 1.28 ps/mV at ss_wire2 and read_margin_ui fell from 0.251 to 0.234 UI
  (dqs_vdd on the schematic, the margin on the model; CI ea09dbe against a run of bench blocks on commit
  9fc9e23 whose folder was reused). Cause: four more inverters in the strobe's path. Fix: dqs_buf in
  SLVT, whose spine moves 0.08 ps/mV against 0.13 at ss_wire2 (sizing deck): 1.24 ps/mV and 0.242 UI
  (run blockswire-blocks-ss_wire2 on f7fd12d).

## Bench models and the lane on behavioural twins

- **`m=13` did not multiply the aggressor driver** (8 mA where 20 mA was due). Cause: in ngspice 45, `m=`
  on a subcircuit instance scales only its own top-level elements, not nested subcircuits; a nested one
  without parameters fails with "Mismatch: 0 formal but 1 actual params". Fix: `drv` takes a `mult`
  parameter that reaches every leg and pre-driver device; `m=` is not used on levels above a leaf.
- **"Timestep too small" at a channel node 6.8 to 8.7 ns into the lane.** Cause: breakpoints of the 60
  T lines fell closer together than one time step; `method=gear` did not help. Fix: `.option
  minbreak=5e-15` in the lane deck.
- **chan3's first cut gave -5.18 dB at 4 GHz.** Cause: the skin resistance fitted on one uncoupled line lost
  more in the coupled victim. Fix: Rs fitted on the victim's S21 (16.4 ohm): -5.005 dB at tt.
- **A filesource went to 0 after its last row.** Fix: every pattern file runs to the stop time.
- **`pi` is undefined in ngspice `.param` expressions.** Fix: the number written out.
- **A test gate behind `adc_bridge` switched late.** Cause: the bridge's default 1 ns delay. Fix: delays set.
- **The twin ser8to4 held each word one frame too long** (1.5 ns latency against the block's 0.5 ns).
  Fix: the twin's timing follows spice/ser8to4.sp.
- **The partial-swap rewrite of the lane deck matched empty lines.** Cause: an empty string is in every
  string. Fix: compare the first character.
- **A lane run failed at its lane stage with a KeyError on a template field.** Cause: tb/lane.py reads
  tb/lane.sp only when it reaches the lane, and the template had been edited in the same tree while the
  bench ran its delay table. Fix: a baseline runs from a copy of the commit (git archive), never from a
  tree being edited.

## The transistor lane (bench lane)

- **The whole lane's operating point took 593 CPU-s at tt** (gmin stepping, then source stepping through
  the latches of every block). Fix: the run starts from a power-up (`uic`) with the supplies, the
  decoupling and the references charged; every latch is reset or loaded before it is used.
- **KLU made the lane 48 times slower** (0.3 ns in 277 CPU-s against 5.8 s): about 47 Newton iterations a
  time point with a quarter of the points rejected, with the kit's compiled FinFET models in the deck. Fix:
  the default sparse solver.
- **The whole sequence in one transient did not end within the bench's 90 minutes at tt** (44 ns: three
  write bursts, the turnaround and a 96-bit read; 3687 FinFETs, 10831 equations). Cause: about 26 ms a
  Newton iteration (the FinFET model's evaluation dominates), 3.5 iterations and 1.3 ps a time point, and
  CPU seconds a third higher on a loaded machine (the same 1.5 ns deck: 107 CPU-s alone, 147 CPU-s beside
  four other runs). Fix: the same deck played three times in parallel, each run with a sequence of its own
  (the code update between two bursts; the 128-bit eye burst; a burst, the turnaround and the read), the
  longest 22 ns.
- **Split in three at 1.5 ps steps, the lane's runs at tt had not ended after 67 CPU-min each** (run beside
  five to eight other runs; stopped). Fix tried next: 2.5 ps steps and only the read vectors saved.
- **Split in three, the lane still did not end within its 90-minute limit in CI.** With every bench of
  the five corners started at once, fifteen lane decks and the other benches shared 8 cores: each deck
  ran on about 0.4 of a core and had about 40 CPU-min when the limit came, and none had ended, not even
  the 10.7 ns code-update deck (CI on commit 12d8659, 5486 s in all). By the profiles above the three
  decks need roughly 100 CPU-min or more a corner on a loaded machine, against the plan's 12. Open: the lane's rows stay in
  `signoff/pending`; the deck has to shrink (the aggressors' pre-drivers are 28% of its 3687 FinFETs) or
  its runs shorten before the lane can close in CI.
- **Every lane run crawled at about 0.1 ps a time point from 2.28 ns on** (the code-update deck at tt
  made 0.02 ps of progress in 30 s; the same held in CI, where no run ended). Cause: Newton failed to
  converge at every step longer than about 0.3 ps once the mult=13 aggressor driver had loaded its codes,
  and each failure cut the step by eight. Found by taking parts out of the deck and running to 2.4 ns: the
  stall went with the aggressor driver alone on the package, and left without it, with mult=1, with its
  matched load returned to the die's VSSQ instead of the board, or with ngspice's current tolerance
  `abstol` at 100 pA instead of 1 pA (4 to 9 CPU-s against 200); `itl4=40`, Gear integration and
  `rshunt=1e12` did not help. Fix: `.option abstol=1e-10` in the lane deck; in the deck without the
  aggressor it moved clocks and pads by under 60 uV. The code-update run (10.7 ns) then ended at tt in
  1050 CPU-s (5348 time points, 3.9 Newton iterations a point, 40 ms of device evaluation an iteration)
  with its 32 bits captured without error. Larger steps did not pay: 4 and 5 ps as the largest step (and
  Gear at 5 ps) gained about 10% over 2.5 ps in the first 4.5 ns.
- **With the stall mended, the lane still cost about 88 CPU-min at tt** (the code-update, eye and read
  runs: 1050, 2359 and 1875 CPU-s, 272 bits without error, eye 115 mV and 0.61 UI), against the plan's
  12 a corner, for 3687 FinFETs at 9 to 11 us of model evaluation each per Newton iteration (more on a
  loaded machine and in a larger deck: 5.4 us a device in an 800-device chain alone, 8.9 us in a
  3600-device chain beside five other runs). Cause: a third of the FinFETs were the six pre-drivers'
  static code registers. Fix: one code register per byte (codereg, design change C-1 in
  doc/design_review.rst): 2635 FinFETs; and each run's first burst one 1 GHz frame earlier (the codes
  load on the first ck1g edge), 1 ns less per run.
- **Reads at ss_hot and ss_wire2 had errors scattered through the burst** (6 and 11 of 96, at a 2-bit
  shift; writes error-free at every corner; `signoff sim` of the lane at each corner, commit 26c5390).
  Measured on the runs' waves: the read clock's rising edges sit 0.81 to 0.88 UI after the data's
  crossings of VDDQ/4 at the controller pad there, against 0.53 to 0.61 UI at tt, ss_cold and ff_cold;
  so the strobe is about 40 ps later than the delay table, from which its code is chosen, predicts.
  Cause: the table's read path was driven by an ideal DQS pair (0 / VDDQ/2, 40 ps 20-80%, 20 ohm, 200 fF),
  and dqs_rx's delay depends strongly on its input at the slow corners. One deck held the same read path
  (dqs_rx, dly_line, slicers, demuxes, ideal supplies) three times; from the pads' differential crossing
  (medians of the even and odd clocks' rising and falling edges), at ss_hot (code 16) the ideal pair
  gave 310 to 318 ps (the table said 315), the DRAM's DQS through chan3 onto two drivers' ODT 357 to
  369 ps, the same channel onto 40 ohm resistors 349 to 360 ps; at tt (code 7) 184 to 189, 202 to 210
  and 198 to 206 ps (493 and 412 CPU-s). After the channel the pair's differential
  swing at 4 GHz is about -0.21 / +0.15 V against +-0.24 V and its slope at the crossing 4.7 against 7.1
  mV/ps; dqs_rx's mirror nodes then swing only about 0.15 to 0.38 V (ss_wire2) and its output follows
  the crossing by 100 to 120 ps. The supply is not needed to explain it (that deck's VDD was ideal), and
  in the lane after the fix the die's VDD stayed within 664.8 to 665.5 mV during the read at ss_hot.
  Fix: the table's read (tb/lane_delays.sp) is the lane's read: the bench DRAM's 40 ohm sources after
  idling on their ODT, its 4 UI static preamble, the lane's two channels, the pads on drv's ODT at the
  corner's PD code, the gate opened in the static preamble, and the delay timed from the DQ pad's
  crossing of VDDQ/4 to the read clocks through the DQS edge sent with that data edge
  (lofzq.centring.data_to_clock_delays), so it holds the two channels' skew as well. The table's read
  delay at code 0 rose from 226.2 to 268.1 ps at ss_hot (code 16 -> 8), from 306.9 to 354.2 ps at
  ss_wire2 (code 1, 2 bits late -> code 17, 3 bits late) and from 162.4 to 175.3 ps at tt (code 7 -> 4);
  the delays deck costs about 340 CPU-s instead of 167. In the lane at ss_hot (`signoff sim` of bench
  lane; its figures measured from the run's waves with tb/lane.py's own functions, as the bench stopped
  after the decks on a model parameter file renamed in the tree during the run) the read clock then sat 0.35 to 0.52 UI (median 0.44) after the data's crossings, 8 ps ahead of the
  table's 0.50, and every one of the 94 bits the demuxes delivered was right; the other 2 are the next
  note. At ss_wire2 (the same bench, its figures printed by the bench): 0.35 to 0.60 UI (median 0.45),
  93 bits delivered and right, 3 read errors of 96 (was 11), writes error-free, write eye 88.6 mV and
  0.59 UI, lane 1856 CPU-s. At tt (code 4, was 7) the read clock sat 0.43 to 0.64 UI (median 0.49, was
  0.58) and the read's 96 bits were right (measured from the read deck's waves with the bench's
  functions; 907 CPU-s).
- **At ss_hot and ss_wire2 the read's first bits are never sampled: dqs_rx swallows the DRAM's
  preamble toggles.** After the fix above the lane at ss_hot still counted 2 read errors of 96: the
  demuxes delivered bits 2 to 95, all right, and bits 0 and 1 not at all (read_shift 2). With the read
  path at 2.5 UI, bit k is sampled by the strobe edge sent with bit k - 2, so bits 0 and 1 need the two
  toggles of the preamble (at ss_wire2, 3.5 UI late, bits 0 to 2 went the same way: read_shift 3, 3
  errors); in the lane at ss_hot and ss_wire2 those toggles give no read clock edge (104 rd_ck
  crossings of 106 in the gate, 106 at tt and ss_cold, the same in CI before the fix), and in the
  delays deck at ss_wire2 four edges were lost (rdqs_wake_edges). Cause: at the slow corners dqs_rx's
  mirror nodes (yt, yc) swing too little after the channel to flip its cross-coupled first inverters
  until the swing has built up over a few toggles, and its delay (about 100 to 120 ps there) makes the
  path long: at ss_wire2 its shortest (code 0) is 2.83 UI, so a centred strobe is 3.5 UI late and bit 0
  would need a third preamble toggle that the DRAM does not send. Open, outside the centring: dqs_rx's
  gain at the slow corners (more tail current, a weaker cross-coupled pair, or a faster mirror), with the
  delay's dependence on the input swing checked in the blocks bench on the channel's swing; the delays
  deck sends six preamble toggles, so that its table is the delay of a running strobe, and prints how
  many edges the path swallowed (rdqs_wake_edges: 0 at tt, 2 at ss_hot, 4 at ss_wire2).
- **The lane's driver codes were fixed at tt's values at every corner** while the transistor ZQ loop could
  not run inside the lane's budget. Fix until the model and the logic exist: the codes nearest to 240 ohm a
  leg from drv_leg's one-leg sweep, run at the corner in the same run.
- **Each lane run simulated every block, used or not: 4268 CPU-s at tt for the three runs** (codes 801,
  eye 1959, read 1508; the deck of commit 8a750fc on this machine, three runs side by side beside other
  benches). Device evaluation is about 78 % of a run (ngspice's matrix load: 925 of 1180 s in the codes
  run, 1801 of 2290 s in the read run), at about 2.0 ps a time point and 3.5 Newton iterations a point.
  Fix: each run holds only the sections of tb/lane.sp that its sequence drives. The codes and eye runs
  have no read path and no reference; the eye and read runs tie the code bus to their codes instead of
  the code register; the read run's write burst starts at its mux (no divider, retimer or 8:4 stage).
  The three runs then took 562, 1133 and 1098 CPU-s (2794 in all, 65 %), with the write eye unchanged
  (115.08 mV and 0.61 UI before, 115.15 mV and 0.61 UI after; the die's VDD over the burst 6.19 and 6.29
  mV peak to peak; 0.317 pJ/bit both). Open: the aim was 40 %. The saving counted on from the
  aggressors was already in the deck (each group is one predrv and one drv_leg with mult since the
  code register change), and what is left costs per device and time point: the write DQS path (698
  FinFETs) and the aggressors (381) run in every run, and the eye run's 128 bits set its length.
  Looser steps do not pay here: the eye run with `reltol=2e-3` and a 5 ps step limit stopped at 1.65 ns
  ('Timestep too small' at the package's VDDQ node), where the present settings took its first 4 ns in
  205 CPU-s (2578 time points, 17 % rejected).
- **At ss_wire2 both reads, compared at their offset, had 17 and 24 errors in 40 bits** (signoff sim of
  bench lane, commit a573fe1: writes 176 bits without error, eye 88.8 mV and 0.59 UI, VDD bounce 5.9 mV,
  model error 8.5 %). The read path is 3.5 UI long there (code 17, 3 bits late), so D0 is sampled by the
  second preamble toggle (offset 1); dqs_rx swallowed the first four toggles (46 read-clock crossings in
  the gate where 50 were sent), so the demuxes' stream started at D3: every bit they delivered matches
  what was sent three bits on (from the run's waves, a shift search for diagnosis only). Cause and fix as
  in the note on dqs_rx above: the comparison now counts the swallowed toggles as errors. With dqs_rx
  from main (commit 724a1ee), the lane's delays deck at ss_wire2 lost no strobe edge (read_lost 0; the
  bench's codes part alone, signoff sim: pu 46, pd 41, rdqs 32, offset 1, gate UIs 8 and 54, wdqs 14
  launched 2 UI early); the lane's runs at ss_wire2 were not run on that deck.
- **Read codes trained on the model put D0 on a strobe edge that dqs_rx swallows at ss_hot.**
  tb/lane_codes.py (train on the read model built from the lane's own delays table; signoff sim of bench
  lane on a copy of the tree with LANE_PARTS=checks,codes, trainings rerun on those runs' models with
  rtl/train.sv of commit c775a62) trains the read a UI later than the table's choice at tt and ss_hot:
  offset 2 and code 38 (2.47 UI) against code 3 (1.49 UI) at tt, offset 1 and code 29 (3.45 UI) against
  8 (2.52 UI) at ss_hot; at ss_wire2 both take the same window (offset 1, code 15 at 3.46 UI against 16).
  train's offset scan probes codes 24 and 40 first and keeps the window of the first probe that reads,
  while the table takes the shortest path. Both sample each bit 0.45 to 0.52 UI in, but the later window
  samples D0 with an earlier strobe edge (edge 1 at ss_hot instead of 2), and the model passes every edge
  where the delays deck saw dqs_rx swallow the first 2 (ss_hot) and 6 (ss_wire2) edges after the static
  preamble (rdqs_wake_edges, returned as read_lost). So the lane read at the trained offset will miss D0
  at ss_hot and ss_wire2 until dqs_rx passes every preamble toggle (the note above), and a transistor lane
  training on itself would not find its gate (gate_edges would count 2 to 6 edges short).
- **The read run at ff_cold stopped at 2.88 ns with "Timestep too small" on the package's VDDQ node**
  (`xpkg.q1`, CI run on a clean clone of commit 3fc3d5b; tt, ss_hot, ss_cold and ss_wire2 ran through).
  Cause not found beyond the kit's known trap: the failure comes and goes with the largest step. The same
  deck and sources played by hand with the largest step at 2 ps and at 2.2 ps both ran to the end (1011
  and 938 s of analysis). Fix: a run that ngspice stops so is played once more at 2 ps (tb/lane.py,
  `play`), its first log kept as run_first.log, its CPU counted, and `lane_RUN_retried` printed.
- **At ss_wire2 each of the two reads lost the word holding D31** (CI run on a clean clone of commit
  3fc3d5b: 31 of 32 bits a read, every delivered bit right). From that run's waves: the gate closed at
  dqs_rx at 11.425 ns, 42 ps into the static postamble, as training placed it, and the even demux had
  loaded its fifth word at 11.391 ns, but the odd demux's load edge (strobe edge 41 of 44) reached it at
  11.447 ns, after rst had risen. With offset 1, D31 is the fifth word's first bit, and a word that only
  one demux loads is not delivered. Cause: rst was the gate's complement, while the strobe reaches the
  demuxes one read line later (433.6 ps, 3.5 UI at code 31), so the last 3.5 UI of edges were still in
  the line when the demuxes were reset. tt (186 ps), ss_hot and ss_cold (about 310 ps) read every bit only
  because their lines are shorter. The gate's UIs (8 and 54 at every corner) were right, because the
  strobe reaches dqs_rx at the same UI at every corner. Fix: the demux reset is the gate carried through
  a copy of the read line at the read code (tb/lane.sp, `Xdlg`), as the read model's gate_d is, so rst
  rises as far after the last edge at the demuxes as the gate closes after it at dqs_rx, at any code and
  offset. signoff sim of bench lane at ss_wire2, commit 357017c (run rdlast-w2, schematic): 64 of 64 read
  bits and 256 in all, no error; rst falls 240 ps ahead of the first read clock edge and rises 150 ps
  after the last of the 44; the last word's outputs settle 221 ps before wclk rises (made by the last
  postamble edge) and 279 ps before rst rises. At tt (run rdlast-tt): 256 bits, no error, 236 and 316 ps;
  at ff_cold (run rdlast-ff, its read run played again at 2 ps after "Timestep too small" at 2.886 ns on
  `xpkg.q1`): 256 bits, no error, 239 and 328 ps. The read run alone at ss_hot and ss_cold on the codes of
  the CI run of 3fc3d5b (by hand, runs rdlast-hot and rdlast-cold): 64 of 64 read bits, 231 and 295 ps,
  233 and 303 ps. rst falls 240 to 248 ps ahead of the first edge and rises 139 to 150 ps after the last
  at codes 12 to 31. The copy of the line adds 7 % to the read run's circuit equations (6655 to 7143).
- **xtrtol 7 in the lane's read run saved nothing measurable.** At ss_wire2 on commit 88f7089 (signoff
  sim of bench lane, runs readtol-ss_wire2 with `set xtrtol=7` in the read run against
  lanewire-base-ss_wire2 without it, on the faster ngspice build): the same bits, eye and last-word
  margins (221.675 against 221.669 ps), and 121.9 against 128.4 CPU-s for the read run, inside the
  spread of the unchanged runs (the eye run 61.0 against 68.6). The read run keeps trtol 1.
- **The lane cost 3431 CPU-s at tt in CI of commit 3fc3d5b** (delays deck 750, the rest of the codes part
  107, code-update run 704, eye run 1025, read run 842). The delays deck ran at a 0.5 ps largest step
  against the lane's 2.5 ps, and held the four write lines with their drivers (1260 of its 2385 FinFETs)
  through the whole 4.5 ns read although they switch in two short bursts. The lane runs lost a fifth of
  their time points to rejected steps (2632 of 12892 in the eye run), because ngspice cuts trtol from 7 to
  1 in a deck with any XSPICE device, and the filesources are such devices. Fix: the delays deck's largest
  step at 1 ps (the table moved by at most 0.21 ps at tt, the codes the same), its write lines in a run of
  their own of 2.8 ns (the table the same to 0.002 ps); `set xtrtol=7` in the code-update and eye runs;
  and the two write-only runs end 0.3 ns after the last strobe edge's arrival instead of 0.6 (their
  figures the same on the CI waves cut there). xtrtol stopped the zq deck with "Timestep too small" (the
  note on the zq deck below), so a lane run that stops so is played again without it as well as at the
  shorter step. Side by side at tt on this machine (signoff sim of bench lane, commit b2ed79e in
  runs/lanecpu-base-tt against 20c8d44 in runs/lanecpu-new-tt, both beside other runs): 3727 against
  2675 CPU-s; delays 768 against 324, code-update run 679 against 434 (Newton iterations 18841, 3
  steps rejected), eye run 1106 against 732 (32757 iterations, 2 rejected), the read run unchanged (1069
  and 1044). The codes were the same; eye 116.59 against 116.18 mV, 0.62 UI both, VDD bounce 6.54 against
  6.48 mV, energy 0.3200 against 0.3199 pJ/bit, model error 2.46 against 2.80 %, 256 bits without error in
  both.
- **At ff_cold the 1 ps delays deck moved the write DQS code from 39 to 40** (signoff sim of bench lane,
  runs/lanecpu-new-ff_cold, against CI of commit 3fc3d5b; the read code 32, offset 3 and gate UIs 8 and 54
  the same). The read model's path rose by 0.10 to 0.26 ps a code. Cause: train's choices at ff_cold sit on
  a boundary. With CI's model moved by 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8 and 1 times that change (vvp by
  hand), the write trim went 40, 40, 39, 39, 40, 39, 39, 40, and the read code to 33 at 0.1, so no step
  short of the old table itself keeps them. Not mended: a code of the write line is 3.6 ps at tt. The
  lane there (156c6d6) ran through at 2951 CPU-s, no run played again, against 3773 in runs/lane-ff (the
  tree before, its read run played again): eye 131.82 against 132.21 mV, 0.61 UI both, energy 0.3526
  against 0.3527 pJ/bit, model error 0.58 against 0.87 %, 256 bits without error in both.
- **Looser steps in the delays deck moved its table too far.** Against 0.5 ps, a 2.5 ps largest step
  moved the delays at tt by up to 1.6 ps (the read path at code 0) and 1.5 ps by up to 0.55 ps, while the
  steps stayed at the cap throughout; the lane's codes came out the same at all three. Only fewer codes
  would have cut more, but the write line is 2.2 ps off a straight line at code 21, so the grid of four
  codes stays.
- **The lane's code-update run cannot shrink by its bursts.** Its 48 bits count towards the 254 bits that
  prbs_typical_bits asks for, and the run has 256; two words a burst would leave 240. The gap between the
  bursts is the least that DR-9 allows (the edge while oe is high, the edge that loads, then a cycle with
  oe low), and the first burst cannot move to frame 0, whose ck1g edge loads the first codes.
- **Other step controls did not pay in the eye run** (its first 5 ns at tt, the CI deck replayed):
  `trtol=14` changed nothing (ngspice sets it to 1 again); `chgtol=1e-13` cut the rejected steps from
  576 to 69 but works around the cause rather than on it; the four clocks from a filesource instead of
  pulse sources (no breakpoints) saved 5 % of the Newton iterations and no CPU; `reltol=2e-3` on top of
  xtrtol saved 2 % of them.
- **One buffer could not drive the read DQS spine.** With the floorplan's 160 um of M7 (4 tracks) behind a
  single 48-fin buffer, the far end of a 4 GHz strobe swung only 0.17 to 0.45 V at ss_wire2 (a hand-run
  deck of the spine alone, from a 4+4 fin inverter). Cause: the 160 um are 1.0 kohm and 188 fF at
  wire_x = 2, an RC of 188 ps against a 125 ps half period, and tracks in parallel do not change it. Fix:
  a second buffer at the middle tap (tb/lane_nets.sp, `lane_spine`): each 80 um then swings 0.06 to 0.60 V
  at its far end. Equal PMOS and NMOS fins in the buffers put the rising edge 31 ps behind the falling one
  at the far tap; 40 PMOS to 32 NMOS fins bring them within 2 ps at ss_wire2 and 5 ps at tt.
- **With the byte's long nets in, the write eye at ss_wire2 fell from 89.7 to 53.9 mV** (0.32 UI, one bit
  wrong; runs/lanewire-ss_wire2-1 on commit bd7f5a4, against runs/lanewire-base-ss_wire2 on 88f7089).
  Cause: the other lanes' data are bench sources timed on the bench phase, and the clock leaf delayed
  the victim's clocks by 74 ps at ss_wire2 while the phases started only a fixed 50 ps early, so the
  victim's mux output moved 37 ps later against them. That run's eye deck, edited and run by hand: the other
  lanes' sources 37 ps later, 90.5 mV; the phases 37 ps earlier instead, 90.5 mV; the phases straight into
  the clkbufs, 88.2 mV; the clock repeater at 48/56 or 96/112 NMOS/PMOS fins, 53.8 and 51.5 mV; the straps left
  out, 60.0 mV. Fix: the phases start early by the delay that repeater and leaf add at the clkbufs'
  outputs, measured at the corner (tb/lane_leaf.sp), as the byte's balanced tree clocks every lane in
  step. Taken at the clkbufs' inputs (74 ps) it left the victim 9 ps late, because the clkbuf answers the
  leaf's 84 ps edge later, and the eye was 68.7 mV (runs/lanewire-ss_wire2-2, 779b5c2); at the outputs
  (83 ps) it is 86.6 mV (runs/lanewire-ss_wire2-3, d8c651e). The victim's eye at ss_wire2 thus moves by
  some 20 mV for 10 ps of the other lanes' phase.
- **The code bus did not settle within the cycle after a load.** With the floorplan's 400 um of M5 (1 track)
  and no repeater, the code run at ss_wire2 (runs/lanewire-ss_wire2-3, its deck run again by hand with the
  bus saved) loaded on the ck1g edge at 6.125 ns, and when oe rose for the second burst 1.25 ns later the
  far end of every bit still stood at 0.30 to 0.35 V; it crossed 90 % of its swing 2.30 ns after the load.
  No bit was wrong, but DR-9 gives the bus that one cycle. Cause: the bus is 15.4 kohm and 137 fF at
  wire_x = 2 (RC 2.1 ns), which its driver cannot change. Fix: a repeater every 100 um (tb/lane_nets.sp,
  `lane_code_bus`): every bit crosses 90 % 0.85 to 0.95 ns after the load (runs/lanewire-ss_wire2-4 on
  ea1350d, its code deck run again by hand the same way).
- **The code run at ff_cold stopped twice with "Timestep too small" on the package's VDDQ node**
  (`xpkg.q1`) once the word bus was in, at 4.16 ns and, played again at 2 ps, at 10.16 ns, each at a
  ck1g rising edge (runs/wordbus-ff_cold-1, d20a6a1). The logic's word flops then had a div2 of their own
  on the victim's clkbuf, whose outputs carried only the flops' clock inverters. Its deck played by hand
  also stopped at 2.2 ps (7.16 ns) and with `method=gear` at 2.5 ps (1.16 ns), again on ck1g edges. Cause
  not found beyond the kit's known trap. Fix: the flops take the victim's ck1g, whose divider is sized to
  carry the logic's clock, and the same deck then ran to its end at 2.5 ps.

## Clocking and serializer (clkbuf, div2, retime8, ser8to4, mux4to1)

- **mux4to1 had 4.5 to 4.7 ps of DCD at tt** (7.1 ps at ss_hot) with equal 4-fin stacks. Cause: the
  three-high PMOS stack was slower, so `out` fell later than it rose. Fix: PMOS stack 5 fins, output NMOS 5,
  output PMOS 4: 0.1 to 1.2 ps at every corner.
- **The first ser8to4 plan failed on paper.** Taking all four q_i from one word with one select let the
  upper half, sampled 750 to 1125 ps, see the next word from about 1080 ps, and left lane 2 30 ps from a
  ck1g edge. Fix: the upper half held in flops on ck1gb; lanes 0 and 1 select on ck1g/ck1gb; lanes 2 and 3
  through one flop (ck1g sampled on ck2); transmission-gate 2:1s ahead of each output flop.
- **The first chain deck took 400 CPU-s for 10.4 ns.** Cause: about 10 us per FinFET evaluation, 26-device
  flops, a 4-flop select chain and a 0.5 ps step. Fix: 18-device flops on clock pairs that already exist
  (508 to 424 devices), fewer words, a longer step.
- **A 5 ps step stopped the divider** (ck1g never moved). Cause: too coarse for the latch feedback. Fix: no
  step above 2 ps.
- **A 2 ps step stopped the ser8to4 deck at ff_cold** ("timestep too small" at ci0). Fix: 1.5 ps.
- **The first ser8to4 deck measured overlapping windows.** Cause: the bench's ck2 and ck3 started low at
  t = 0, though they are high then in a running clock. Fix: inverted pulses that start high.

- **The clock tree left the phases 6.8 ps off duty at the clkbufs at ss_wire2** (3.5 ps at tt, 2.8 ps at
  ff_cold) with four equal inverting repeaters of 48 N and 56 P fins (tb/blocks/clock_tree.sp of commit
  3df343e with 56 P fins in the entry stage, bench blocks, runs crossing-equal-ss_wire2, crossing-equal-tt
  and crossing-equal-ff_cold, schematic). Cause: a stage's duty error is undone by the next only where the
  two are alike, and the entry stage sees the bench phase's 20 ps edges where every later stage sees a
  wire's slow ones. In ngspice runs by hand on the same deck (not kept), the error at ss_wire2 grew by 5.9
  ps over the entry stage and its 120 um of trunk and lost only 4.5 ps over the next stage, and the same P
  fins on every stage (60 or 64) moved it by 1 ps at most, because that change cancels from stage to
  stage. Fix: 62 P fins in the entry stage alone. At commit 3df343e (runs crossing-ss_wire2,
  crossing-ff_cold, crossing-tt) the phases are 0.2, 1.5 and 1.6 ps off duty.

## Driver (predrv, drv_leg, drv)

- **Six legs behaved as one.** Cause: ngspice does not pass an X line's `m=` on to the N devices inside a
  subcircuit. Fix: a `mult` parameter, with `m={mult}` on every device and capacitor of the leg and
  pre-driver (drv: legs at `mult=6`; aggressors `drv mult=13`, checked to give 1/13 of the impedance).
- **The first predrv deck took 326 CPU-s** (19 ns at a 0.5 ps step, 340 transistors). Fix: a 9 ns
  sequence with steps of at most 2 ps (31 to 41 s).
- **22 ps gate edges at tt on gpd5 once the six-leg load was in.** Cause: the first sizing had been done
  against a sixth of the load (the `m=` fault above). Fix: output inverters sized for 2 fF a fin of load.
- **A 39.6 ps gpu0 edge at ss_wire2.** Cause: the smallest gate lines are mostly wire, and a 1-fin inverter
  is too weak for it. Fix: at least 3 to 4 fins on every output inverter.
- **6.6 ps between pull-up and pull-down at the input split.** Cause: a transmission gate passed the source's
  edge while the other side's inverter regenerated it. Fix: buffer the input, then split from that inverter.
- **-4 to -8 ps of duty-cycle error at the pad.** Cause: the NMOS pull-up is a source follower and rises
  slowly into 40 ohm and 200 fF. Fix: the input inverter skewed 6n:3p fins after trying 3:3 (-3.9 ps at
  tt), 4:2 (+2.3), 4:3 (-1.7) and 5:3 (-0.2): within 0.6 ps at every corner.
- **The pull-down impedance read 0.5% high** (52.69 for 52.44 ohm). Cause: after a switching event the
  trapezoidal method leaves a pad current that flips sign each step and does not decay, so one sample is
  wrong. Fix: the current averaged over 150 ps.
- **The deck's quiet-while-loading window opened while oe was still falling** (a deck fault). Fix: the
  window starts at 3.7 ns.

- **The code bus driven from one end was too slow** (codereg, the byte's code register): a 1 mm bus of
  about 1 kohm and 150 fF behind an 8-fin inverter reached 90% 0.66 ns after the clock edge at tt, close to
  the 1 ns cycle that the logic keeps idle after a load. Cause: the wire's resistance, not the driver.
  Fix: codereg at the byte's centre with the DQS pair, the bus as two 0.5 mm halves (250 ohm), a 16n/24p
  final inverter: 0.28 ns at tt and 0.42 ns at ss_wire2 from the clock edge.
- **The bus's rising bit lagged its falling one at ss_wire2** (0.62 against 0.45 ns to 90% with a 12/12
  inverter). Cause: the kit's PMOS is weaker at the slow corner. Fix: PMOS 1.5 times the NMOS (16n/24p):
  rise and fall within 10%.

- **The driver's impedance deck took 799 CPU-s at ff_cold** (3 at tt) in the CI run of commit c6dd86f,
  once its codes were tied at the code inputs instead of loaded through the pre-driver's registers.
  Cause: as in the lane, Newton failing at the longer steps under ngspice's 1 pA current tolerance. Fix:
  `.option abstol=1e-10` in tb/blocks/drv.sp: 0.9 CPU-s at ff_cold, the three impedances unchanged to
  0.1 mohm at ff_cold and tt (`BLOCKS=drv signoff sim ... blocks`).

- **The pull-up impedance at the bump is 42.81 ohm at ss_wire2**, outside the printed 38 to 42 ohm range
  (which gates nothing) and 1.19 ohm inside the 36 to 44 ohm row, and the mismatch rose from 0.87 to
  4.10 % (run strap-zqmodel-ss_wire2 against CI ea09dbe, which read the impedance on the driver's output).
  Cause: the pad strap and its via arrays, 2.29 ohm at wire_x = 2, are outside the ZQ loop's replicas,
  and the pull-up NMOS loses gate drive as its source rises by the strap's drop. Not fixed: every
  binding row holds, so the strap stays uncalibrated (doc/floorplan.md, Pad strap).

## DQS delay line (dly_cell, dly_line)

- **The operating point did not converge.** Cause: load capacitors hung on a node through a series NMOS
  switch leave a net with no DC path when the switch is off. Fix: the capacitor's bottom plate is switched
  to a rail instead.
- **The first edge after idle came 22 ps late** (code 0, tt) with NMOS bottom-plate switches only. Cause:
  plates on nodes that idle high leaked to vss, were then driven below vss and turned their switch on
  backwards. Fix: each plate's switch goes to the rail its node idles at (PMOS to vdd on nodes that idle
  high); the delay no longer depends on idle time, and a code change while idle makes no glitch.
- **The range at ff_cold was 106 ps** (limit 125) with 0.9 fF units. Cause: the slow-to-fast LSB ratio is
  about 2.5 (devices 2.1, capacitor spread 1.22), not the plan's 2.1. Fix: 1.15 fF units.
- **Steps at coarse boundaries of 7.1 ps at tt and 11.4 ps at ss_hot.** Cause: the plate's fixed
  parasitics are a larger share of a small capacitor, so the fine units were short. Fix: fine weights set
  from the bench, 0.34 and 0.605 of a unit instead of 0.25 and 0.5.
- **4.3 ps of DCD at ss_wire2** (limit 3). Cause: a double wire load on the cell outputs, and loaded units
  slowing falling edges more than rising ones. Fix: one wire load a net, PMOS switches of twice the NMOS
  fins, output PMOS 3 fins against 4 NMOS: -1.2 to +0.8 ps over codes 0 to 60.
- **False steps at group boundaries in the deck.** Cause: the first pulse after an idle gap is slower (2.9 ps
  at ss_hot, code 60). Fix: a warm-up pulse in each group, so every measured pulse follows another by 125 ps
  as in a burst.
- **A false -11 ps step at code 63.** Cause: the deck's code wrapped from 63 to 0 while the last pulse was
  in the line. Fix: c[5:2] holds 15 after the last group.
- **66 input edges counted for 64.** Cause: the repeating pulse source ran past the end. Fix: the input is
  held idle after the last group.
- **One run stopped with "Timestep too small"** (ff_cold, 3 ps step); the cause was not found. Fix: a 2.5 ps
  step, clean in six runs over the five corners since.
- **The deck took 93 CPU-s at tt** (budget 90). Fix: shorter code groups (1.68 ns) and a 2.5 ps step.

- **Fed from the spine, the delay line's fine range came out a third too long at ss_wire2.** tb/blocks/
  dly_table.sp on the spine's far tap, on commit f7fd12d with the line's input stage taken out (run
  blockswire-noinput-ss_wire2, schematic): codes 0 to 4 at 255.7, 261.4, 268.7, 274.3 and 274.6 ps, so
  code 4 came 0.3 ps after code 3 instead of a coarse step later. The fine steps were 5.7, 7.3 and 5.7 ps
  against 4.3, 5.9 and 4.7 with the deck's own sharp edge. Cause: the far tap's 52 ps edges (20-80 %)
  slow the fine cell's first inverter, and the fine units' capacitance then costs more time, so their
  3 LSB were as long as a coarse unit's 4. Fix: the line's own input stage, two 2-fin inverters, so the
  fine cell sees the edge one cell gives the next: steps 4.2, 6.0, 4.7 and 4.0 ps (run
  blockswire-blocks-ss_wire2). The line is 13 ps longer at code 0, and bench delay at ss_wire2 gives a
  step of 6.61 ps, a range of 324.7 ps and DCD within 1.86 ps (runs blockswire-delay-ss_wire2 and, before
  the change, blockswire-at).

## Time-domain comparator (tdc_vco, tdc_pd, tdc_clkgen, tdcmp)

- **The first ring had 0.6 to 0.75 %/mV of gain and a pair offset sigma of about 1.7 mV** (24 seeds, tt).
  Cause: the switch sat above the starving stack, 64-fin pull-downs set the trip point, and the stack's
  bottom device carries most weight. Fix: switch under the stack, stack fins graded toward the bottom,
  256-fin pull-downs: 1.2 %/mV, predicted pair sigma 1.1 mV.
- **done rose 0.85 ps before outp reached 90%** (PD deck, tt). Cause: the completion gate switches at
  mid-rail. Fix: two more inverters in the done path (+5.6 to +13.8 ps over the corners).
- **0.77 mW while the rings ran at ff_cold** with 4-high stacks. Fix: 5-high stacks of the same 632 fins
  (0.57 mW).
- **The offset grew after that fix** (worst 4.68 mV at ss_hot, 5.25 mV at ss_wire2). Cause: the 4-fin output
  inverter of each ring, 0.3 mV of input offset per 10 mV of its threshold, which a frequency-only
  sensitivity run had missed. Fix: a 32-fin inverter (worst 3.64 / 3.61 mV); the running power at ff_cold
  rose to 0.63 mW.
- **The operating point took about 2400 Newton iterations** (gmin stepping failed, source stepping used),
  2.5 s a run. Fix: the offset bench writes the nominal operating point once and uses it as `.nodeset`
  (4 iterations).
- **"Timestep too small" came and went with a maximum step of 3 ps or more**, even for two inverters at
  ff_cold. Fix: every comparator deck runs at `.tran 2p`.

## ZQ loop (zq_fsm, zq_cnt, zq_mux, zq_replica, bench zq)

- **A kit BUFx2 failed its operating point, and a 3 ns zq_mux deck with four kit cells took 5 CPU-min.**
  Cause: the kit's `.sp` netlists keep 1e-5 ohm extraction resistors. Fix: hand-written inverters in
  zq_mux, zq_replica and the bench's logic output cell.
- **"Timestep too small" at a node resting at a rail.** With the kit model's gate-tunnelling term switched
  off in a scratch copy of the model the failure went away. Fix for now: steps of 2 ps or less, which makes
  the loop cost about 1.2 CPU-s per simulated ns.
- **d_cosim stopped the run or froze its outputs.** Cause: the default 1 ns output delay in irreversible
  mode cut steps short after a transistor stage; `irreversible=0` left the outputs at 0. Fix: `delay=100p`,
  longer than any time step, irreversible mode kept.
- **Control-language slips:** `>` in `let` is a redirect (use `gt`); `stop when` at the level a later
  `meas when` needs leaves the crossing outside the data (stop at 0.6 V, measure at VDD/2); `pp v(a,b)`
  fails (difference into a vector first).
- **Icarus 13's `$isunknown` on a concatenation returned 1 for known bits.** Fix: `(^bits) !== 1'bx`.
- **The transistor loop did not reach done within its CPU budget** in three attempts at tt: a `drv m=15`
  aggressor cost 7 CPU-s a simulated ns (and was one driver, not fifteen, see the driver's note on `m=`);
  one leg with its supply currents copied 89 times cost 9 CPU-s a ns; with no aggressor and the
  comparator's stand-in, no end after 44 minutes. A fourth attempt (12 ns steps, `chgtol=1e-16` with
  steps of up to 20 ps, the comparator's latch started on one side) ended without the aggressor but not
  with it (44 minutes). Mended by the next note.
- **With the aggressor on, the zq deck ran at 12 to 16 CPU-s per simulated ns and never ended.** Cause: the
  copied leg's pad capacitance sat on the die's VSSQ outside the branch that the F sources copy 89 times, so
  the copies sent 89 times its charging current to the board instead of VSSQ: the copied loop was no longer
  passive, and while the pull-up was on the die's rails oscillated against the board near 115 GHz (VDDQ
  -0.4 to 1.5 V), holding the step near 0.2 ps. Fix: the pad capacitance returns into the leg's measured
  VSSQ terminal. The whole calibration at tt with the aggressor on now takes 26 to 28 CPU-min.
- **A PWL gate drive for the aggressor cost 40% more Newton iterations than the XSPICE flip-flops** (cause
  not found; measured only), and a smooth tanh-edged source 25% fewer. Fix: the gate drive is a behavioural
  source with 20 ps tanh edges and no breakpoints, written by tb/zq.py.
- **ngspice's default `chgtol` stopped the aggressor-on deck at its first comparison** (71 ns, "Timestep
  too small ... cause unrecorded"). Fix: `chgtol=1e-16`, a tighter tolerance; with it, a 20 ps largest step
  gave the same 38 decisions and codes step for step as 2 ps, and CLK_CN within 1.2 ps.
- **`make zq RZQ=open` stopped with "zq_open was printed but the flag never rose in the trace".** Cause: the
  flag rises with done, when the run stops, after the trace's last 1 ns sample. Fix: `open_us` measured in
  the deck, only when the flag is up.
- **The zq job set CI's wall time past its two hours** (CI run after commit 6cd4691: the specification's
  part took 7065 s there, 6032 s on this machine; signoff took the zq job last, about 35 minutes in, and its
  single run took 3814 CPU-s for the SAR sequence's 1.3 us). Cause: the aggressors. Hand runs of the first
  160 ns at tt (ngspice rusage): 496 CPU-s and 64 k time points with the aggressors, 81 CPU-s and 13.5 k
  without; a behavioural current in place of the leg and its copies was no faster (every edge of the
  aggressor current still steps the die's rails, and the step control follows each through the whole
  deck: about 70 time points an edge, 44 of them within 50 ps of it); perf: 70 % of the time in the
  FinFET model's evaluation (340 devices). `trtol=14` and `itl4=40` changed nothing (the same 203072
  iterations); `method=gear` took 39 % longer; `chgtol=1e-15` and `reltol=3e-3` stopped at the first
  comparisons ("Timestep too small", 63 and 74 ns). Fix (the bench's wall time, not its CPU): the two loops
  in two runs side by side, run B replaying the model's pull-down decisions through tb/zq_replay.sv with
  the aggressors off until its pull-up loop (tb/zq.py, calibrate_split). Without aggressors at tt the split
  gave the whole run's codes (PD 22, PU 25), 113 steps and 1.2993 against 1.2991 us (signoff sim, runs
  w_zqsplit0 and w_zqwhole0); with them at tt (run w_zqsplit), PD 23, PU 27, 114 steps, 1.3073 us and
  34.63 mV of bounce, as the whole run in CI (PD 23, PU 27, 114 steps, 1.3071 us, 34.63 mV), the model's
  57 pull-down decisions replayed and no rerun: runs of 1726 and 2101 CPU-s side by side, 35 minutes of
  wall time on a shared machine against 64. The CPU (3827 s) stays above the plan's 26 CPU-min.
- **The zq deck ran at trtol 1, whatever trtol it was given.** ngspice cuts trtol from 7 to 1 for the whole
  deck once it holds XSPICE 'A' devices ("Reducing trtol to 1 for xspice 'A' devices" in every run.log),
  so `trtol=14` earlier, and `trtol=1` here, gave the same 203072 and 24557 iterations; the shell variable
  `xtrtol` overrides it, and is read again at each `resume`. At trtol 1 each aggressor edge cost about 70
  time points (400 a simulated ns against 55 without the aggressors). Hand runs on this machine, loaded,
  at tt (ngspice rusage; 60 ns, no comparison yet): the deck 74979 iterations and 24162 points, 345 CPU-s;
  the leg without its copies (F gain 0) 121881 and 39192 (the leg's own nodes set the steps, not the
  rails' bounce); `chgtol=1e-14` 61204. Over 20 ns: `xtrtol=3` 73 % of the iterations, with `xmu=0.4`
  59 %, `xtrtol=5 xmu=0.4` 45 %. But every loose setting stopped with "Timestep too small" (step cut to
  2.5e-23 s): `xtrtol=7` at the first aggressor edge after reset (6.57 ns), 5 at an edge entered with a
  20 ps step (47 ns), and 3, or 5 with a 5 ps largest step, inside the rings of a comparison (63 to 99 ns).
  Fix: a breakpoint 40 ps ahead of each aggressor edge (a dummy PWL source beside the gate drive), and
  the control block switches between `xtrtol=5 xmu=0.4` while the comparator is stopped and trtol 1 from
  each rise of the step clock until 0.2 ns after CLK_CN and for 0.3 ns after its fall. First 160 ns
  against the deck before (930 CPU-s, 203072 iterations, 64136 points): 497 CPU-s, 111371 iterations,
  32431 points, the same eight decisions with CLK_CN within 3 ps, 34.40 against 34.63 mV of bounce;
  with `xmu` left at 0.5, 570 CPU-s for seven decisions (the same, within 1 ps). With the 011111 start,
  trtol 1 throughout over the first 250 ns (hand run beside the bench's run A, same load) gave run A's 16
  decisions step for step, CLK_CN within 3 ps, at 5.30 CPU-s a ns and 1334 iterations a ns; run A took
  751 iterations a ns over its 698 ns (56 %) and 3.44 CPU-s a ns (65 %), its CPU an iteration 15 % higher
  (cause not found; its 283 stop-and-resume cycles are one suspect). Short of the 55 % aimed at, and the
  bench's run B (signoff sim, build/signoff/zq-final) then stalled: after the step clock fell at about
  1175.6 ns, in the pull-up loop, no decision came for 15 CPU-minutes (the last at 1171.66 ns, PU 28
  against the model's 26) and the run was stopped. Cause not found. The deck went back to trtol 1 all
  through, without the breakpoints; it keeps only the .save of what the control block reads. Open.
- **Gear with a switched trtol cut run A's Newton iterations by 41 %, but run B stopped at 1175 ns, where
  the earlier scheme stalled.** Hand runs of run A's deck at tt (the deck of CI's run of 3fc3d5b, ngspice
  rusage, a loaded machine). The present deck (trapezoidal, trtol 1) over 100 ns: 127870 iterations, 40881
  time points (13177 rejected), 443 CPU-s, 4 decisions. With the logic and bridges replaced by fixed sources
  (no 'A' device, so trtol stays 7) the deck still stopped at an aggressor edge at 3.32 ns ("Timestep too
  small" at the package node xpkg.q1), and at 6.57 ns with `abstol=1e-10`, with `itl4=40` too, so the XSPICE
  bridge is not what needs the tight truncation; `xmu=0.4` at trtol 7 (logic in) stopped at 6.57 ns as well.
  Gear with `abstol=1e-10` ran those 20 ns in 14061 iterations and 4266 points against 24359 and 7730 at
  trtol 1. With the logic, Gear at trtol 7 all through stopped inside the second comparison (73.29 to 73.57
  ns, "cause unrecorded", the phase detector's dynamic nodes switching while an aggressor edge came); over
  the first 75 ns (a run stopped every 5 ns, which got past it) it took 768 iterations a ns against 1292,
  and 61 % of the CPU side by side. Gear, `abstol=1e-10`, and trtol loose while the comparator is idle and
  tight from each step clock rise to 0.2 ns after CLK_CN and for 0.3 ns after the clock's fall, over 110 ns
  (5 decisions, each the present deck's, CLK_CN within 2 ps): 7 and 1, 94099 iterations; the same with a
  breakpoint 40 ps ahead of each aggressor edge, 96591; 14 and 1 with the breakpoints, 75159; 14 and 3,
  69721 (50 % of the present deck's iterations a ns); a 50 ps largest step, 68651, and `abstol=1e-9`, 69079
  (neither kept). Trtol 14 without the breakpoints stopped at 65.07 ns, 20 at 2.83 ns, with the breakpoints
  at 71.2 ns (93.2 ns with a second one 20 ps ahead), and 28 at 1.57 ns. After such a stop ngspice went on
  under the control block's `resume`. The bench with 10 and 3 and the breakpoints (`signoff sim`,
  /work/runs/zqcpu-full, commit 8f06fa7 with df09544): run A gave live PD code 23 at 697.789 ns (CI
  697.788), 34.65 mV, 533945 iterations and 160001 points (CI 906380 and 282904) and 2542 s of analysis
  time; of its 57 decisions two pairs differed at code 23 (steps 21 and 22, 43 and 44: a decision flipped at
  a near-balanced input, CLK_CN 11 ps later than usual in one of the two runs, and the code went to 24
  instead of 22 and back), the others matched with CLK_CN within 4 ps (13 ps on the step after a flip). Run
  B's first 95 decisions (56 replayed, 39 pull-up, to 1099.68 ns) matched CI's with CLK_CN within 1 ps; it
  then stopped at 1175.12 ns ("Timestep too small", cause unrecorded), about 0.1 ns after the step clock's
  fall, in the tight window; PU had gone from 28 to 27 after the decision at about 1171.7 ns (the run's
  trace). It had taken 2874 s of analysis time by then, against CI's 3938 CPU-s for the whole run. The
  earlier scheme's run B stalled after a fall at about 1175.6 ns. Its retry at trtol 1 would not have ended
  within the time at hand, so the bench was stopped and the deck reverted to trtol 1 all through (commits
  915cc8d, 7c9e2e2). Open: what at that step clock's fall needs trtol 1 and the trapezoidal rule. Note also
  that run B's replay part ran at about 1.2 CPU-s a ns under Gear, above the present deck's 0.5 without
  aggressors (the note above).
- **`make zq RZQ=open` ended with make's Error 1**, though the loop raised the open flag at 0.197 us and kept
  its codes, as designed. Cause: the bench printed `code_error_lsb` only when the codes loaded, so signoff
  read the row `zq_transistor_loop_codes` as not measured. Fix: the bench compares the two loops' codes and
  flags in every case (tb/zq.py, `compare_loops`), and a flag raised by one loop and not the other fails the
  run. `make zq RZQ=open` at tt on commit 7dd7fd1, schematic against model: `zq_open` in both at 0.197 us,
  both keeping codes 31 and 31, `code_error_lsb` 0, exit 0.

## Data-path logic (prbs7, ser16to8, deser, regs, train)

- **`make test` passed without running the new unit benches or their synthesis.** Cause: their targets
  were pattern rules (`unit-%`, `synth-%`) listed in `.PHONY`, and make looks up no implicit rule for a
  phony target, so it made them as empty targets and said nothing. Fix: static pattern rules
  (`$(UNITS:%=unit-%): unit-%: ...`) in tb/rtl/Makefile; the run now prints each bench's counts.
- **The deser bench read no word at all.** Cause: the write side's flops have asynchronous resets and
  wclk rests high, so with rst_n and wrst already at their asserted values at time 0 Icarus saw no reset
  edge and the write pointer stayed unknown. Fix: the bench asserts both resets with an edge after time 0
  (hardware resets on the level; only the simulation needs the edge).
- **The prbs7 bench expected 0 errors for every slipped word.** Cause: `int e = popc(...)` inside a loop
  of a static `initial` block is initialised once, at time 0. Fix: declare, then assign.
- **The read burst's last word can be left behind by an 8 UI postamble** (analysis, recorded in
  rtl/deser.sv). The demux pair delivers whole bytes, so the word holding the last bit reaches the FIFO
  r + 4 DQS edges after the edge that samples that bit, r = 0..7 being the bits of its byte still to
  come. At tt the edge that samples a bit is the strobe edge of the bit before it, so an 8 UI toggling
  postamble leaves 9 edges; with the first gated edge sampling the bit before D0 (offset 1), r = 7 and
  11 are needed. Fixed in the next note.
- **deser lost a burst's last word with the 9 strobe edges that an 8 UI postamble leaves** (R4-2,
  R4-11). The unit bench now drives wclk and wd edge by edge as spice/demux.sp loads them (even bits at
  edge 8j+8, odd bits and wclk's fall at 8j+9, wclk's rise at 8j+11) with exactly 9 edges after the
  last bit: the previous deser gave one word of two at offsets 1, 2, 9 and 10. Cause: it took a byte
  only on wclk's rise two edges after the odd demux's load, and cleared its byte count when the gate
  closed. Fix: closing the gate resets the odd demux's divider, which raises wclk at once, and deser
  now takes a byte on that rise too; its byte count restarts at the first load after the gate opens
  (a flop set by wrst, read on wclk's fall) instead of being cleared by wrst. The word is then written
  2 edges after it completes at every offset. With the bench DRAM's 4 UI toggling preamble the old
  count of r + 4 edges happened to fit exactly at the offsets the model reaches; the new one leaves 2
  edges to spare.
- **A byte whose windows were all cut trained 5 codes early of its eye's centre at ff_cold, when the
  width was taken as the two cut parts together** (R6-13). Case no_skew of bench logic (every bit
  unskewed), by hand with vvp on tests/cases/rd_model/ff_cold.txt and a version of rtl/train.sv before
  commit 15d4c6a: train's sweep read codes 0 to 30 at offset 3 and the two parts together came to 51 or
  52 codes, so every bit went to code 5 or 6, 0.43 UI into its bit, read margin 0.295 UI on the model,
  against code 9 at mid-bit (the model's window 0..28 at offset 3 and 46..63 at offset 2) and 0.329 UI,
  the least of the skewed cases gate_p1 and gate_p6 on the same model (their windows are not all cut,
  so the rule does not reach them); 7 bits failed the check of their code. Cause: at
  ff_cold the read-DQS path spans 1.14 UI over the 64 codes, so the two parts overlap by about 9 codes,
  and no read can show by how much, since no edge of the eye falls at both offsets. Fix: the eye's width
  lies between the wider part (an eye that ends at the cut) and the two parts together (a line of
  exactly one UI), and train takes the middle, the wider part plus half the other. The same run then
  gave codes 10 and 11 and 0.3295 UI, and the case passed with gate_p1 and gate_p6 run before it.
- **A bit of the train unit bench moved to a run at the wrong offset.** With every window cut and
  nothing placed one UI on, train's sweep at the neighbouring offset found a short run of passes and
  took it for the whole eye, so the bit read garbage at its trained settings and the write step failed.
  Cause: at an offset one UI off, the words are the burst shifted by one bit, which is still PRBS7; the
  checker seeds on the first word and only the random bit before each later burst can show an error, so
  a code passes on a lucky draw about once in 128. Fix: a whole run one UI on takes the bit only when it
  is wider than the part seen at the bit's own offset, as the same eye's whole must be.

## ZQ real-number model (model/, bench zqmodel)

- **`zq_code_dither` missed at ss_hot on the model: 2 LSB (limit 1).** With -6 mV of comparator offset,
  15 of the 16 calibrations ended on PD 41 and one (aggressors' start phase 26.37 UI) on PD 40; PU ended on
  46 or 47, and on 45 after that PD 40. Cause, from the run's decision trace: the PD loop's 12 straight
  decisions alternated 37/38 (mean 37.50) and its 12 chopped ones 43/44 (mean 43.33): the mean of the 24,
  40.42, rounded to 40, where another phase's (37.83 and 43.67, mean 40.75) rounded to 41. A bang-bang
  loop's mean sits near n + 1/2 wherever the threshold lies (R3-3), so two or three decisions that the
  bounce moves by one code (1/24 LSB each) tip the rounding; that is the 1 LSB the plan budgets. The PU
  loop then compares against the PD replica at the PD code it ended on, so PD's dither moves PU's
  threshold and PU adds its own: 2 LSB. ss_wire2 (the same legs) met with 1 LSB on the same 16 phases, and
  tt, ss_cold, ff_cold met (0, 1, 1). With the aggressors cut to 10 in the parameter file (model bounce
  34.3 mV pk-pk, the transistor zq bench's figure at tt) ss_hot still gave PD 40/41 and PU 45/46/47 at
  -6 mV; with 5 (15.2 mV) PD stayed on 40 and PU on 45/46 (1 LSB). With the model's analog tick at 5 ps
  instead of 25 ps (hand runs, the same 32 cases) ss_hot missed again, at +6 mV (PD 41/42, PU 46/47/48),
  and tt gave 1 LSB (PD 23/24, PU 26/27) where the bench's 25 ps gives 0. Not fixed (rtl/ and spice/ are
  unchanged): the plan's fallback, a quiet VDDQ sense for the PD loop's reference, removes the PD loop's
  bounce term at its root, so PD stops passing dither to PU; a rounding with hysteresis toward the last
  staged code (keep it while the new mean lies within about 1/2 + 2/24 LSB of it) would stop repeated
  calibrations flipping on a tie.
- **The model's package bounce is larger than the transistor aggressor's.** Hand run at tt of tb/zq.sp's
  package and aggressor alone (one leg, 89 current copies, 48 ns, steps up to 5 ps): die VDDQ - VSSQ 34.4 mV pk-pk,
  VDDQ against the board's ground 648 mV pk-pk (the leads' common-mode kick at each edge); the model
  (model/zq_pkg.sv, 90 legs at the codes nearest 240 ohm, 5 ps steps) 51.7 and 909 mV. Through the
  comparator's 2.38 ns input pole the difference mostly goes: 3.6 against 3.4 mV for VDDQ - VSSQ, 10.3
  against 6.2 mV for VDDQ against the board. Cause: the legs' I-V is one-dimensional in the model (the
  pull-up's current from its pad voltage, the pull-down's from its drain-source voltage), so the gate
  drive's change while the die's rails jump against the core's ground, which damps the kick in
  transistors, is missing. Kept: the model errs toward more bounce, so its dither figure is pessimistic.
- **The comparator-path deck stopped at "timestep too small"** at the start of its transient (ff_cold with
  steps up to 10 ps, tt with 20 ps), on zq_mux's select inverter or its input. Cause: static levels from
  ideal sources straight on the select inverters' gates. Fix: the levels through 100 ohm, as from the
  logic's cells, and steps up to 5 ps (tb/zqmodel_path.sp; 9 to 12 CPU-s a corner).
- **Icarus 13 would not pass a `parameter string` to a child** ("Unable to bind variable") and a `case` on a
  string variable compared nothing. Fix: untyped parameters holding the path, and `if`/`else if` on `==`.
- **A calibration on the model took 10 to 13 CPU-s a simulated us** with every block on a 5 ps tick (real
  arithmetic in vvp costs about 0.2 us an operation). Fix: the package steps at 5 ps only to find the
  aggressors' periodic steady state, once per run (the drivers repeat their 127-bit pattern and the
  package, a passive circuit damped below Q = 1, settles onto it), and the other blocks run on a 25 ps tick with the rails averaged over it; the legs'
  slopes are taken when a code changes. A calibration is now 1.3 to 2.7 CPU-s. The coarser tick moves the
  codes where a mean sits on a rounding tie: with the tick at 5 ps (6.5 CPU-s a calibration, hand runs of
  the bench's 32 cases) 4 of tt's 32 calibrations ended one code higher (PD 24, PU 27); the rows' verdicts
  at tt and ss_hot were the same.
- **The dither at ss_hot, taken apart on the model** (hand runs of the bench's 32 cases on the ss_hot
  parameter file with scratch knobs, and the comparator's filtered input sampled at fixed codes PD 41,
  PU 46 at 4 start phases, 400 steps of 8 to 14 ns each). The 24-decision means spread 40.42 to 41.08 (PD)
  and 45.42 to 46.67 (PU). PU's 2 LSB is two shares of 1 LSB: with mid's PD replica held at 41 through
  the PU loop, PU still ends on 46 or 47 (means 46.25 to 46.67, both signs); the one PD 40 takes PU to
  45, one for one. The comparator's differential input is 0.78 mV rms (3.0 mV pk-pk) in the PD loop and
  0.43 mV (2.0 mV) in the PU loop, against about 1.7 mV a code at the pad. Its sources: with VDDQ and
  VSSQ moving together (the die's rails' difference held) PD keeps 0.79 and PU drops to 0.13 mV; with
  only the difference moving (VSSQ held) PD drops to 0.09 and PU keeps 0.36. So the PD loop's noise is
  VSSQ's kick against the board: the pad, divided from the board's quiet VDDQ, moves by half of it, while
  the VDDQ/2 tap, held by its 0.55 pF to VSSQ, moves by all of it. The PU loop's is the rails' difference
  through the divider's own filter (4 x 2.875 kohm with 0.55 pF a tap): mid follows it at once, the tap
  some nanoseconds late; with the taps following at once PU's noise is 0.10 mV. The comparator's two
  paths are matched (3.30 ns each). The bounce scaled to the transistors' amplitude (0.665) leaves
  0.51 and 0.29 mV, still 2 LSB, and moves PD's means down by about 1/2 LSB (the bang-bang loop
  rectifies the bounce); with the aggressors quiet the input does not move at all.
- **A quiet VDDQ sense for the PD loop's reference (the plan's fallback) did not remove the dither.** On
  the model (the divider's top on the board's VDDQ while the PD loop runs): PD's noise 0.79 mV, ss_hot
  2 LSB (PD 40/41 at both signs, PU 45 to 47). Cause: the term it removes (the die's VDDQ against the
  board) is not the PD loop's; the VSSQ kick is, and the taps follow VSSQ through their capacitors.
  With the taps also following their rails at once (a divider as fast as the pad): PD 0.48 mV, still
  2 LSB (PD 40/41, PU 45 to 47). Not run at the other corners.
- **Reference taps as fast as the pad and mid (the filtering matched) removed the PU loop's own share,
  not the row's miss.** On the model (taps at VDDQ/4, /2, 3/4 of the rails' difference at once): PU's
  mean 46.500 on every run with PD 41, but PD still 40/41 at -6 mV, and PU 45 or 47 with it: 2 LSB at
  ss_hot. Not run at the other corners.
- **24 + 24 settled decisions (the rounded mean of 48) met the row at every corner on the model** (scratch
  zq_cnt: SETTLED 24, sum 12 bits, (sum + 24) / 48; rtl/ unchanged): ss_hot 1 LSB (PD 41 on all 32, PU
  46/47), tt 0, ss_cold 0, ff_cold 1 (PD 12/13, PU 11/12), ss_wire2 1; longest calibration 1.43 us (tt),
  1.50 (ss_cold), 1.66 (ff_cold), 1.61 (ss_hot and ss_wire2). It halves the bounce's share of each mean,
  it does not remove the rounding tie (R3-3). Not committed: the sequence's worst case grows from 135 to
  183 steps, 2.0 us at the mean step, past zq_fsm's 1.9 us time-out and the 2 us limit, so it needs the
  plan's ZQ time budget reopened (or a shorter ramp) first.
- **A gate-drive term in the model's legs made the model farther from the transistors, not nearer.** Tried
  as the model's fidelity fix for the overstated bounce: the leg swept again at code 24 with its gates
  50 mV below VDD, I(c, x, g) linear in the gate drive's change (PD g = -v(VSSQ), PU g = VDDQ - v(VDDQ)),
  the package's step solved as 3 x 3. At tt the die's VDDQ - VSSQ went from 51.7 to 54.0 mV pk-pk
  (transistors 34.4) and VDDQ against the board from 909 to 783 mV (648); the replicas, whose gate drive
  now swings with the tick's rail kicks of a few hundred mV, 4 of 16 phases first ran the package's step
  into NaN (clamped: the current held at 0 where the lowered gate would reverse it) and then ended PU on
  22 or 23 where the transistor loop ends on 27. Not kept: the gate drive is not the cause of the 51.7
  against 34.4 mV, and a term measured over 50 mV does not hold over the kicks' amplitude. The cause of
  the overstated bounce is still open; the earlier note's is not confirmed.
- **A SAR start with 24 + 24 settled decisions met `zq_code_dither` at every corner on the model; the
  logic bench, which describes the one-step ramp, failed it, so rtl/ is unchanged.** The loops, in a
  scratch zq_cnt: 6 SAR decisions from 100000 (MSB first, one bit settled each), a ramp by one code to
  the first reversal (walks back a SAR decision that the bounce tipped), 24 straight settled decisions,
  the chop, re-convergence of at most 8, 24 chopped, the rounded-half-up mean of the 48; the selects'
  discarded decisions and the rail, open and short checks as before. Worst sequence without bounce: 6 +
  63 + 1 + 63 = 133 steps (re-convergence at its limit, an offset of about 4 LSB), 1.45 us at the mean
  step, 1.83 us if every step were 14 ns; its 127 loop steps are one period of zq_fsm's LFSR (gaps
  summing to 192 word clocks), so 1.45 us from any LFSR state (unit bench: 1.452 us); time-out kept at
  1.9 us. zqmodel (32 calibrations, +-6 mV): ss_hot 1 LSB (PD 41 on all 32, PU 46 on 24 and 47 on 8;
  39.18 / 39.52 ohm, mismatch 0.87 %; 113 to 128 decisions, longest 1.461 us; 103.9 CPU-s), tt 0 (23/26;
  38.94 / 39.14 ohm, 0.50 %; 1.413 us; 119.2 CPU-s), ss_cold 0 (33/44; 39.53 / 39.56 ohm, 0.08 %; 1.449
  us; 119.4 CPU-s), ff_cold 1 (13/12 on 30 runs, 12/11 on 2, both at -6 mV; 38.47 / 38.44 ohm, 0.12 %;
  1.391 us; 106.6 CPU-s), ss_wire2 as ss_hot (1 LSB, 1.461 us; 107.0 CPU-s). The unit bench rewritten
  for the sequence (each SAR trial code and move, each loop's SAR end at every threshold, the worst case
  at 127 decisions): 309 checks, 0 failed; `make test` passed. Logic bench at tt: 11 failures of 525
  (59.5 CPU-s): the harness's step assertion lets a live code move one code a decision (the SAR moves it
  by 16, 8, 4, 2), once in each case, and the reset case wants the live codes at 011111 (zq_cnt's reset
  now gives the SAR's first trial, 100000); every code, flag, time and unknown-value check passed. On a
  copy with tb/logic/zq_harness.sv taught the SAR (a loop's first six decisions at trial codes of bits
  32 to 1, each moving the code by b/2 up or down as its decision says, 0 or -1 at bit 1) and the reset
  case's live codes at 100000: 0 failures of 525 (61.7 and 69.9 CPU-s, two runs); the planted
  PU-direction fault, regenerated for the moved lines, gave 298 failures there (303 with the harness
  unchanged). Open: tb/logic/ must move with zq_cnt before the SAR sequence can go in; the scratch
  zq_cnt, zq_fsm (comments only), unit bench, fault patch and harness change are kept as patches outside
  the tree.
- **Training on the read path's model: a bit's pass window split by one code passing beyond its edge
  (train flags the bit).** Bench `logic`, case gate_p3 (tb/logic/logic_train.sv), in a hand run at tt
  on a parameter file built from separate runs of the three decks at tt (one miss in 9 cases): bit 1 (skew +0.21 UI) passed every code from 34 to 58, failed 59, passed
  60, failed 61 to 63. Code 60 lies past the model's eye edge (its sampling point within the strobe's
  and DQ's jitter and the VDD bounce of the boundary), where a code tested with 16 PRBS words (256
  bits) can pass on a lucky draw. rtl/train.sv takes a window in two runs as "not one run" and flags the
  bit (win_flag, step 3 fails, the bit left at its anchor code) although a 25-code window sits in
  the middle. Cause: the window rule counts runs of single codes, so a lone pass at a noisy edge
  splits the window. Fix: rtl/train.sv's step 3 takes the widest run of passing codes as the window and
  ignores another run no wider than a quarter of it; a wider one (a window that wraps, two comparable
  windows) still flags the bit. Unit bench case "short runs" (tb/rtl/train_tb.sv): 34..58 with a lone
  pass at 60 trains at code 46 unflagged, 18..22 beside 24..43 (a quarter) at 33, 0..1 beside 5..24 at
  14; 6 beside 20 and two runs of 10 are flagged. On the old rule that case failed 6 checks; on the new
  one train_unit passed 996 of 996, bench logic at tt 847 checks with 0 failures and the same codes and
  margins in all nine cases. Cost: train synthesises to 6440 cells (yosys, no latch), 4180 before. The
  gate_p3 split itself depends on the draws at the window's edge and has not recurred in a bench run,
  so that case's pass does not show the fix; the unit case does.
- **Whole-UI offsets other than 0 cannot train on the model at tt: a burst's last word never reaches
  deser.** With the bench DRAM's 8 UI toggling postamble (42 strobe edges), the demux model and
  rtl/deser.sv take the byte of a burst's last bit r + 4 edges after it, so only an offset of 0 leaves
  enough edges (offset 1 needs edge 43). At tt the read-DQS path is 1.37 UI at code 0 and 3.17 UI at
  code 63 (dqs_vdd, dly_line), so a bit whose DQ arrives more than about 0.5 UI after its strobe edge
  has no code that reads it whole, and train flags it (off_fail). In case whole_ui (signoff run at tt)
  every bit trained at offset 0: the bit at +1.2 UI has no code that reads it and is flagged, as the
  model's timing says it must be; the bit at +0.8 UI reads only at codes 56 to 63 (code 59, window at
  the range's end) and the bit at -1.0 UI only at the lowest codes, so the case's read margin is 0.066 UI. This is the open item of the read
  burst's last word (signoff/pending lane/last_read_word); a longer toggling postamble or a deser that
  writes a burst's last word at the gate's closing would remove it. Fixed: rtl/deser.sv now writes it
  at the gate's closing (Data-path logic above) and the bench DRAM's toggling preamble is 4 UI, so
  offsets 0 to 8 read whole; in the BLOCKS=rdmargin runs of commit 0a22732 bits trained at offsets 1 to
  3 with no flag at every corner.
- **Training the lane's one DQ bit alone on the read model opened holes in its pass window.** tb/lane_train.sv
  with NB = 1 (train, deser, prbs7 and gate_edges on model/rd_*.sv), on the read model built from the
  lane's delays table at tt (read path 175.3 ps at code 0, slicer clock-to-q 39.08 ps): codes 27 to 40
  and 49 to 50 passed, 41 to 48 failed, although the model's window runs from about code 27 to 50; the
  same parameter file trained as a byte (NB = 8, every bit with the same timing) passed 27 to 50 on
  every bit. The failing reads had one wrong bit each, always one whose next line crossing fell about
  39 ps after the sampling edge. Cause: rd_slicer samples the line (`v = dq`) clk-to-q after the edge and
  takes the crossing time from a separate `always @(dq)`; at 1 ps resolution the clock-to-q rounds to
  39 ps, and when a crossing lands in that same picosecond the sampler can see the new level with the
  old crossing time and keep the wrong bit. The order of the two processes within a time step, and so
  the holes, changes with the number of bits. Fix in the lane's training: a byte of eight bits, the
  victim as bit 0 (25 CPU-s instead of 6). The race itself stays in model/rd_slicer.sv: the level and
  its crossing time should be recorded together in one process.

- **read_margin_ui (stretch, 0.3 UI) missed on the model at tt, ss_hot and ss_cold; far missed at
  ff_cold.** Bench blocks' part rdmargin (tb/blocks/read_margin.py: cases gate_p1 and gate_p6, skews
  -0.3 .. +0.3 UI), BLOCKS=rdmargin runs: tt 0.286 UI, ss_hot 0.279, ss_cold 0.268, ff_cold -1.345,
  ss_wire2 -0.059.
  Causes, from the runs' logs: (1) the model's pass window leaves at most 0.313 to 0.334 UI each side of
  its centre: its closure m is 0.166 to 0.187 UI a side (random jitter at 3 sigma 6.4 ps, DQ spread
  4 ps, slicer aperture and hysteresis 3.2 ps, and the stated 30 mV VDD bounce through the path's
  measured 0.4 to 0.8 ps/mV at the trained codes, 6 to 12 ps); (2) train's code puts the worst bit's
  sampling point 0.446 to 0.458 UI into the bit, 0.04 to 0.05 UI early of the window's centre: the codes
  that pass in a 16-word sweep reach further on the early side (tt, DQ7: 34..59 against the model's
  window of about 36..58) and the centre is rounded down. At ff_cold the read-DQS path is 1.08 UI at code
  0 and 2.22 UI at code 63, so a bit whose DQ lags its strobe (skew above about -0.05 UI) reads only at
  whole-UI offset 1, whose last word never reaches deser with the 8 UI postamble (the note above): 7 bits
  of 16 flagged, and the margin counts a flagged bit at the settings train left it (offset 0, code 0),
  -1.3 UI. At ss_wire2 the path is 2.59 UI at code 0 (5.19 at 63): the windows lie at codes 0..7, and a
  bit with DQ leading by 0.13 UI or more has at most a few codes at the range's low end that read, which
  the offset scan (codes 4, 12, ...) misses: 5 bits flagged, 3 of them readable on the model (the
  training's checks fail there), margin -0.059 UI (this run with the window rule of rtl/train.sv above).
  Open: the window's closure is mostly the stated jitter and bounce; the centring bias and the
  offset-1 last word are the parts the logic and the strobe's postamble can move.
  After the fixes of R4-2, R4-3 and R4-12 (deser writes the last word at the gate's close; train's
  offset scan probes 24, 40, 8, 56, 0, 63 and the rest, and places a window cut by code 0 or 63 half
  the byte's whole window width inside its inner edge; the DRAM's toggling preamble 4 UI), BLOCKS=rdmargin
  runs of commit 0a22732 (tt from `make training-plot` on 70a6508, the same logic and model) flag no bit
  and fail no training check at any corner; read_margin_ui tt 0.289, ss_hot 0.256, ss_cold 0.268,
  ff_cold 0.339, ss_wire2 0.263 UI. The slow corners stay short of 0.3 UI: a code there is 0.05 UI, so
  rounding the centre down and the sweep's early edge leave the worst bit 0.45 UI into its bit (ss_hot,
  gate_p1, DQ6: window 26..41, code 33). One version of the scan probed code 32 first, which put the
  windows at codes 19 to 42 and gave ss_cold 0.245; the strobe path's VDD sensitivity grows with the
  code, so the scan now starts in the lower codes. With train.sv of commit 8a750fc in the same bench,
  case end_windows at tt (by hand with vvp) fails 4 of its 36 checks: its cut windows are centred on the
  part seen, 0.39 to 0.77 UI into the bit.

- **read_margin_ui fell at every corner with the spine, and tt went below the 0.3 UI goal.** On commit
  f7fd12d (model; bench blocks at tt and ss_wire2, runs blockswire-blocks-tt and blockswire-blocks-ss_wire2,
  and BLOCKS=rdmargin,dqs_buf at the others, runs blockswire-rdmargin-CORNER): tt 0.296, ss_hot 0.248,
  ss_cold 0.251, ff_cold 0.316 and ss_wire2 0.242 UI, against 0.302, 0.254, 0.272, 0.332 and 0.251 in CI
  ea09dbe (tt 0.3015 here on 88f7089, run blockswire-base-rdmargin-tt). Cause: the spine and the line's
  input stage add 0.06 ps/mV to the path's slope at tt (0.711 against 0.649 ps/mV at code 63), which the
  stated 30 mV bounce turns into about 0.9 ps more closure a side at the worst bit's code; and their 57 ps
  move the trained codes (18 to 39 against 10 to 41), and with them the centre's rounding. The rounding
  weighs as much: the input stage in SLVT took 0.01 ps/mV off the slope and 2 ps off the path, and gave
  0.287 UI at tt (a BLOCKS=rdmargin run, not kept). Open, with the closure and rounding of the entry
  above.

- **The ZQ model stopped on a burst of one one and one zero.** First `make ssn AGGR=15` at tt (commit
  517e775, run build/ssn/tt): zq_pkg found no periodic steady state after 60 periods (change 3.75 uV
  against its 1 uV), and the sweep stopped at its first ZQ burst point. Cause: the limit counted
  periods, sized for PRBS7's 15.9 ns, and a 2 UI pattern's 60 periods are 15 ns, about four of the
  package's decay times (2L/R, about 3.4 ns). Fix: the limit is the same time, 60 periods of PRBS7
  (952.5 ns), whatever the pattern's period; PRBS7 is stepped exactly as before. The same point then
  ended with codes in all eight calibrations (commit 707d001).

## Write model (model/wr_*.sv, bench blocks' full-width eye, lane's model agreement)

- **The package took the drivers' currents a step late and diverged.** First full-width run at tt
  (sixteen lanes, 5 ps steps): the die's VSSQ swung -0.0001, +0.001, -0.008, +0.07, -0.65, +4 V in
  the first eight steps and the drivers' Newton stopped ("no pad voltage", hist 0.86 V at 40 ps).
  Cause: at one 5 ps step the package's leads alone are L/h = 50 ohm, and sixteen pull-downs are about
  2.4 S against the die's VSSQ, so a package that sees this step's currents on the next step has a loop
  gain of some 60. Fix: the drivers and the package are solved together each step (wr_drv gives its
  currents linearised in VSSQ, wr_pkg solves with them, repeated until VSSQ moves by less than 0.1 uV;
  at most 6 trials a step at tt); the run is stable and the tests' package current doubles with the
  driver count.
- **The channel's convolutions are too slow for Icarus.** Sixteen lanes, ten kernels of 500 taps, about
  10 000 steps is some 10^9 multiply-adds a run; vvp does about 0.7 million a second (a loop of 800 000
  took 1.19 CPU-s), so hours a corner against the bench's budget of about a minute. Fix: the model is
  compiled by Verilator (plain SystemVerilog, which Icarus still parses with the ZQ model): 26 CPU-s to
  compile (the model at -O1, its run-time library at -O0) and 6 to run at tt; the default -Os took
  35 CPU-s to compile.
- **Names that the tools take for something else.** `solve` (a constraint keyword) and `edge` as a
  block and a function name gave syntax errors in both Icarus and Verilator, and a header comment line
  beginning `// verilator` was read by Verilator as a directive. Fix: other names (drive, edge_of,
  pkg_step) and the comment reworded.

## Flow (the slice's logic through the kit's OpenROAD flow)

- **A first flow did not finish.** A script on the kit's stock flow (synthesis at WC, slow and fast
  corners, 5 % derate, ck1g at 1.0 ns and the word clock at 2.0 ns), on a byte top of about 21 000
  cells: 1384 CPU-s to the end of global routing, and detailed routing still running at 30 minutes on
  one core. After the clock tree the worst setup slack at the slow corner was -84 ps, on deser's write
  pointer, which has 250 ps from wclk's fall to its rise less about 50 ps of clock skew. On the way,
  train's end of centring (a division and eight code updates in one 2 ns clock) missed by 5 ns, and
  gate_edges' 7-bit counters took 550 ps against a 250 ps strobe. Not fixed here: the flow, its bench
  and its fault stay in `signoff/pending`. Next: a smaller placed block (the byte's per-lane logic
  once, or fewer TIEHI cells), a serial divider in train, ring counters in gate_edges, and the write
  pointer's step taken a full wclk cycle ahead.
- **byte_ctl over its cell budget.** Mapped by Yosys to the kit's slow libraries with tie cells
  (`make test`, rtl/phy_slice's three levels), byte_ctl counts 7,624 cells against its 4,500; train
  alone maps to 7,130 of them. dq_lane (1,304 of 2,000) and phy_slice's own cells (2,188 of 3,000)
  fit. Not fixed here: train's offset scan and centring are to run one bit at a time on one window
  tracker, with its ports kept.
- **A flattened train read as a logic loop.** `synth -flatten` on train, or on byte_ctl around it,
  stopped on a logic loop through the gate stream's loop-local `pos`, which proc leaves as a mux that
  holds its own old value while flatten runs before any clean-up. The value is used only inside the
  loop, so the logic has no loop. Fix: proc and opt_clean ahead of synth in `tb/rtl/map_cells.sh`.
- **deser's write pointer had a quarter of a wclk cycle** (R6-2). Cause: the flag of a burst's first
  byte was set on wclk's fall (the load) and read on the rise 250 ps later, through five gates (OA21,
  NAND5, OR4, NAND2, OAI21 in the block's Yosys netlist at the slow libraries) into the write pointer
  and the FIFO's write enables. Fix: a flop clocked by the gate's opening (wrst's fall) marks each burst,
  and the rising edges compare it with their own copy. The opening comes at least 11 UI ahead of the
  first rise, and deser has no flop on wclk's fall any more, so every rising-edge decision comes from
  state a whole wclk cycle old. wrst's rise still reaches nothing on the rising edges, because it comes
  just ahead of the edge that the closing makes. The flow must now define wrst as a clock, as it does
  `gate` for gate_edges.
- **gate_edges' counters needed about 550 ps a strobe edge against 250 ps** (R6-4). Cause: two 7-bit
  saturating binary counters, each with its carry chain and its compare at 127 between two edges of
  the same polarity (four gates with two OR3s in the Yosys netlist). Fix: each edge steps a 4-bit
  Johnson counter, a carry flop set as it wraps, a 4-bit Johnson counter of eights stepped by that
  carry, and a flop set from the 65th edge, and the word clock decodes them after the closing. Every
  next-state bit is a 2:1 choice or less of the present state: at most an inverter, a NAND2 and an
  OAI21 in the netlist. Each count stops at 64, which is enough because the edges alternate, so the two
  counts differ by at most one and their sum still saturates at 127.
- **deser's data reached the FIFO through six gates.** Cause: wd, which the demux loads on wclk's
  fall, was cut into a word at the trained offset by an 8:1 choice a bit and then steered to its FIFO
  entry, all ahead of the rise 250 ps later. With wd settling 200 ps ahead of the rise, as the read
  bundle gives it at ss_wire2, the path missed by 87 ps (Yosys synthesis of rtl/deser.sv alone on the
  ASAP7 RVT SS libraries, then OpenSTA with ideal clocks and no wires; the scripts are not kept). Fix:
  a word is written rotated, so that wd's bits keep their places and reach the FIFO through one static
  choice (an inverter and an OAI21 in the netlist), and it is turned back as it is read, with its own
  pos stored beside it, because the offset can change while words of the last read are still in the
  FIFO. The same run gives 59 ps of slack, for 92 more cells (942).
- **The centre block does not hold the slice's logic.** Placed and routed with the kit's stock flow
  (flow/, bench `flow`), dq_lane takes a 17.28 x 21.6 um die at 80 % of its core and byte_ctl a 21.6 x
  40.5 um die at 71 %. With the sixteen lanes in rows of four against the edges that face their slices,
  each byte_ctl beside its lanes and 4.32 um between macros, phy_slice needs a die of 114 x 120 um, 34 um
  deeper than the 80 um centre block of `doc/floorplan.md` and as long along the edge. At 1.6 to 2 um
  between macros the power grid left strips it could not reach (PDN-0179). Not fixed here: the centre
  block is to grow to 114 um deep, which lengthens no long net along the edge.
- **byte_ctl missed setup by 64 ps at the slow corner.** Path: train's res_load (word clock) through the
  choice between train's and the registers' settings and the gate window's compares to
  `u_ser_gate.cur[0]` (ck1g), with the word clock 300 ps behind ck1g as the block's SDC assumes
  (flow/clocks.tcl, `word_lag`). Fix: the read settings in use (gate window, delay codes and UI offsets)
  are registered in the word clock, and the controller read's gate word is found a clock ahead from the
  next read state and held on flops, so ser16to8 takes the gate stream from flops. The write settings
  stay a plain choice, because train issues a write in the clock after it changes them: registered,
  they cost 40 wrong bits on train's writes and 35 on write DQS in the phy_slice unit bench. With the
  fix the unit bench passes every check unchanged (`make -C tb/rtl`). byte_ctl alone (run build/flow_bc
  on commit a9da155, NUM_CORES = 4) closes with +1.9 ps setup at the slow corner (gate_edges' falling
  count on dqs), +21 ps on ck1g (train's gate word, still decoded from its state), +22.9 ps hold at the
  fast corner, no routing violation, 5,278 cells and 1162 CPU-s.
- **The word clock lags ck1g at the top, and the top misses every word-to-ck1g crossing.** The
  generated clock on the gate that drives clk_w first came through lane 0's ck1g-to-div_rst_n arc
  (350 ps in the block's slow view), because OpenSTA takes the gate's enable, which carried the reset
  with its buffers, as the clock's path. The word clock then reached byte_ctl's clk_w 1055 ps after
  ck1g's source, against 150 to 190 ps for ck1g at the lanes: after the clock tree -1073 ps setup at the
  slow corner and -383 ps hold at the fast corner, and global routing's timing repair stopped on an
  assertion in OpenSTA. With the gate's enable on a copy of the reset of its own and a -combinational
  generated clock on the gate, taken from a divided clock on lane 0's div_clk (run build/flow_top on
  commit a9da155), the clock path runs through div_clk: ck1g reaches lane 0 at 214 ps, its div_clk
  leaves at 611 ps (the lane's own tree and divider), and the word tree reaches byte_ctl at 967 ps.
  After the clock tree the worst setup slack was -773 ps at the slow corner and the worst hold -222 ps
  at the fast corner, and -852 and -215 ps after global routing, which now finished (detailed routing
  was not run to its end). The word clock now
  has a divider of its own on ck1g at the top (commit b547363), in step with the lanes' because its
  reset copy releases on the same edge. In that run (build/flow_top) the word clock reaches byte_ctl at
  842 ps against 186 ps for ck1g at the lanes, because the tree builder delays the top's own ck1g
  flops by 150 ps to match the macros' insertion and the gate (a NOR2x1 on the flops' QN) drives the
  tree's root with a 370 ps slew. After the clock tree the worst setup slack was -646 ps at the slow
  corner (byte_ctl's `wdq_launch[0]` to lane 4, whose ser16to8 takes it on ck1g) and the worst hold
  -131 ps at the fast corner (lane 0 to lane 2). Not fixed here. Even with no lag the crossing has
  little room, because byte_ctl's view puts `wdq_launch` 603 ps after its clk_w pin and dq_lane's view
  asks 318 ps of set-up for it. Next: the word clock's gate as a strong cell on ck1g's own branch, and
  the write launches registered a clock ahead in train, so that byte_ctl drives them from flops.
- **The flow took more than its 20 CPU-min before the top.** At NUM_CORES = 4 dq_lane took 593 CPU-s
  and byte_ctl 1156 CPU-s (860 in detailed routing, which began with 1090 violations at 71 %), against
  1200 CPU-s for the whole bench. Not fixed here: byte_ctl's die is to be less dense, and the blocks'
  pin access lighter. byte_ctl with its registered read settings (build/flow_bc, commit a9da155) took
  1162 CPU-s, and the top 300 CPU-s to the end of global routing (build/flow_top, commit b547363).
- **Flow set-up traps met on the way**, each fixed in flow/: block pins on the die edge touched the
  block's power ring (the core now keeps 0.756 um from the edge); pins on M2 broke its spacing (pins on M3
  to M5 only); read from source as a black box, byte_ctl put its parameters on a Liberty cell that has
  none (the top reads its macros' views alone); synthesis leaves the kept `clk_word` on a dead buffer,
  which the flow removes with the clock on it (the word clock is defined on the driver of port clk_w);
  deser's gate opening clocks a flop (rd_rst is the clock `rd_gate`). The fast corner takes a macro's
  clock insertion from its slow view (110 ps for dq_lane's rd_wclk at both corners, against 52 ps in the
  fast view), which is pessimistic for setup and hold alike.
