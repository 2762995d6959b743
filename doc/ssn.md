# Switching aggressors

The slice's sixteen drivers share one VDDQ/VSSQ package, so a write eye and a ZQ calibration both see
the other lanes' edges. `make ssn AGGR=15` measures how much, on the models: the write path's model at
full width (bench `blocks` with `BLOCKS=ssn`, tb/blocks/ssn.py) with the victim, lane 8, on its own
PRBS7 and the k nearest of its 15 neighbours switching, while the others hold their pads low. The
aggressors send either PRBS7, each from its own register state as in bench `blocks`, or bursts of n ones
then n zeros, all in phase.

A burst's fundamental is 4000/n MHz, so some lengths are chosen to sit on the package's own features:

| burst length n | fundamental | what it hits | run |
|---|---|---|---|
| 32 | 125 MHz | impedance peak of bench/check_pkg.sp at ss_wire2 | lanewire-base-ss_wire2 |
| 40 | 100 MHz | impedance peak at tt (99 MHz) | main-lane-tt |
| 50 | 80 MHz | the package's LC resonance | |

At some of the points the logic also calibrates ZQ on the ZQ model with k aggressors on the same
pattern, eight times as bench `zqmodel` does it: its first four aggressor phases, each with +6 and -6 mV
of comparator offset. With k = 0 the fifteen drivers are held low. The spread is the largest max - min
of one offset sign's final codes, PD or PU.

Every point simulates 6192 bits (16 lanes of 387 UI), and the eye is the victim's at VDDQ/4 at the DRAM
pad over its last 127 bits. These are **model** figures. The bits' edges sit on an ideal grid with no
noise or jitter beyond what the blocks give, so an eye is that of the simulated bits, a count and not a
rate.

## Grid and runs

| points | aggressors | pattern |
|---|---|---|
| write eye | 0 to 15 | PRBS7 |
| write eye | 15 | bursts of n = 1 to 60 |
| write eye | 1, 2, 4, 8 and 12 | the burst with the lowest eye |
| ZQ | 0 and 15 | PRBS7 |
| ZQ, tt | 15 | bursts of 1, 2, 4, 8, 16, 32, 50 and 60 |
| ZQ, ss_hot | 15 | bursts of 1, 16, 32, 40, 50 and 60 |

| run | commit | folder | cost | note |
|---|---|---|---|---|
| tt | fcef9ea | build/ssn/tt | 942 CPU-s, 8 min 34 s on two cores | 81 points |
| ss_hot | ab243d7 | build/ssn/ss_hot | 877 CPU-s, 7 min 48 s | the same write model as fcef9ea |
| tt, earlier | 707d001 | | | the same write points, ZQ at n = 40 in place of 2, 4 and 8: codes 22 / 25, spread 0 |
| tt, with the long nets | 3af6c1d, on CI's clean clone | build/ssn/tt | 706 CPU-s | long nets and pad straps in the write model's decks; `doc/img/ssn.png` |

The target prints the full table of every point. A selection, from the runs of fcef9ea (tt) and ab243d7
(ss_hot), model:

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

The run with the long nets (3af6c1d on CI's clean clone, tt, model) gives these within 0.4 mV of run
fcef9ea:

| figure | value | at |
|---|---|---|
| quiet victim | 145.4 mV, 0.91 UI | no aggressors |
| lowest eye | 133.8 mV, 0.60 UI | 15 aggressors, bursts of 6 |
| largest VDDQ-VSSQ bounce | 39.0 mV pk-pk | 15 aggressors, bursts of 60 |
| largest ZQ spread | 2 LSB | 15 aggressors, bursts of 8 |

## The write eye

The eye is lowest with short bursts in phase (n = 1, 2, 3, 5, 6, 15, 17 and 18: 134.2 to 136.8 mV at tt,
run fcef9ea), not at the package's resonance. The die's VDDQ - VSSQ bounce grows with the burst's
length, to 39 mV peak-to-peak at n = 60, but from n = 24 on the eye stays within 4 mV of the quiet
victim's except at n = 33, 38 and 51, where the victim's worst bits meet the aggressors' edges. At the
worst burst the loss from the quiet 145.8 mV at tt is 4.2 mV from the four neighbours that the channel
couples (k = 4) and 7.4 mV more from the package under the other eleven (k = 15). At ss_hot (run
ab243d7) 5.8 mV of it comes from the eleven. We take this to be each edge of the drivers in phase
lifting the die's VSSQ by its L di/dt, which a short burst puts beside every victim bit.

With PRBS7 aggressors from their own states the height stays within 143.8 to 147.2 mV at tt (run
fcef9ea) at every count, and the width falls from 0.91 UI to 0.74 UI with the two neighbours and to 0.71
UI with more. Every point of both runs keeps at least 126.7 mV and 0.56 UI, well above the 70 mV and
0.40 UI that the write eye rows require. The k = 15 PRBS7 point is bench `blocks`' own run: its worst
lane (13) gives 143.32 mV at tt, as `BLOCKS=wrmodel` gave on commit 7303b83 (run ssn-probe-tt).

## ZQ codes

With PRBS7 aggressors the ZQ codes dither by at most 1 LSB in both runs, so the dither row is met.
Bursts whose period divides the word clock's 2 ns give 2 LSB: at tt with n = 8 (run fcef9ea) and at
ss_hot with n = 1 (run ab243d7). There every decision sees the aggressors at the same phase, because the
sequencer lengthens its steps by whole word clocks, so the code follows the aggressors' phase at the
start. Both offset signs give the same code at each phase. This is the model's figure.

In-phase bursts at 15 aggressors also move the die's VDDQ against the board's ground by up to 2.0 V
peak-to-peak in the write model (0.74 V with PRBS7), because the leads are the rails' only return to the
board, as in bench/pkg.sp.

The first tt run stopped on the ZQ model at n = 1, which found no steady state within 60 of the
pattern's periods. Its cause and fix are in `failures.md`.
