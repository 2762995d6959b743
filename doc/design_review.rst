Design review
=============

The plan of record was reviewed before any design work by reviewers who had no part in it and were given
only the requirements and the plan. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner with real loads; the logic's sequences; the CPU time of the longest run),
recomputed its budgets, and reported only faults they could show with a failing case. The plan was then
fixed; no limit was eased. Each line below names the test or run that covers the fault, or says that the
part is not built yet (it then stands in ``signoff/pending``).

First review (DR-1 to DR-11)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR-1
     - The comparator's decision crossed two flops clocked by CLK_CN, which ticks once a decision, so the
       counter acted on the decision of two steps before: for a threshold at code 40.4 the loop overshot to
       43, undershot to 38 and stopped at 39 or 42 (up to 2 LSB, R_pd 11% off at ff_cold).
     - high
     - The decision is captured once on CLK_CN after the mutex has resolved; the counter acts on the same
       step's decision; only a done toggle is synchronised into the 500 MHz domain; CLK_CN flops reset
       asynchronously.
     - ``make test`` (tb/rtl/zq_unit_tb.sv) and bench ``logic`` (tb/logic/logic_ideal.sv, an ideal
       comparator): the counter acts on the decision of the same step, and the final code is n + 1 for
       every threshold n + 0.5 and n + 0.25, n = 0 to 62 (revision 2 budgets the quantisation at 1 LSB,
       R3-3, so 1/2 LSB is no longer the bar); no code move follows an earlier step's decision; bench
       ``zqmodel`` (tb/blocks/tdcmp.sp) prints ``tdcmp_clkcn_after_outp_ps``, CLK_CN after outp has
       settled, at every corner (44.7 ps at tt).
   * - DR-2
     - With 240 ohm at mid code at tt, the slow corners need 1.4 to 1.8 times the tt conductance but the
       spans (2.6 PU, 2.0 PD) reached 1.46 and 1.34 times: at ss the code pins at 63, never reverses and
       runs to the time-out (2.56 us), R_pd 8.5 to 14% high.
     - high
     - Spans at least 3.0 (PU) and 2.5 (PD), sized from a one-leg sweep at every corner with 10% beyond the
       worst; 240 ohm at tt near the span's geometric centre (code about 24).
     - Bench ``zqmodel`` (tb/blocks/drv_leg.sp) prints each leg's G(0) and G(63) against the conductance
       each corner needs, the spans and the code at 240 ohm (tt: spans 3.25 and 3.25, 240 ohm at codes 24.6
       PU and 21.9 PD); rows ``impedance_*`` and ``zq_calibration_time`` at every corner on the model with
       the transistor driver at the codes found (bench ``zqmodel``).
   * - DR-3
     - Stopping after two reversals ends one code past the threshold (1 LSB, not 1/2); a bounce flip during
       tracking counts as a reversal; and the comparator offset does not cancel in the PU/PD mismatch
       (epsilon = 4 V_os / VDDQ, 4.8% at 6 mV; 8.6% at ff_cold).
     - high
     - After the first reversal, 12 tracking steps, 6 with the comparator's inputs chopped by transistor
       switches ahead of its filter capacitors; the code is the rounded mean.
     - ``zq_cnt`` with equal counts of straight and chopped settled decisions (24 + 24 since C-2);
       ``make test`` (an offset of 1.5 and 3 LSB removed exactly; seeded bounce); bench ``logic``: a 6 mV offset of each
       sign on the model, codes unchanged; bench ``zqmodel``: 16 calibrations at random bounce phase with
       6 mV of each sign at every corner, impedance and mismatch rows met; chop switches in transistors in
       ``tdcmp`` (``tdcmp_chop_ok``).
   * - DR-4
     - RZQ open or shorted was seen only at the 128-step time-out (2.56 us, past the 2 us limit); a good
       part whose pull-up needs code 63.3 at ss_cold was called an RZQ fault.
     - medium
     - At a rail with four outward decisions, one step compares the pad with VDDQ/4 or 3 VDDQ/4: flags
       zq_open, zq_short, zq_rail; previous codes kept on open or short; time-out 96 steps.
     - ``make test`` and bench ``logic`` (on the model: RZQ open, ZQ shorted, 100 and 750 ohm at the
       rails; on the ideal comparator: a comparator that never decides, time-out at 950 word clocks),
       each with its flag and the previous codes kept; ``make zq RZQ=open`` on the transistor loop
       (bench ``zq``).
   * - DR-5
     - All four ser8to4 outputs changed on one 1 GHz edge while the mux's four 125 ps windows tile the
       500 ps period: setup plus hold summed over the inputs was 0 ps, and a 25 ps shift at ss_wire2 left
       one bit stale for 0.2 UI.
     - high
     - Each q_i is retimed on ck_(i+2), so it changes 250 ps before its window.
     - Bench ``blocks`` (tb/blocks/ser8to4.sp and mux4to1.sp): set-up and hold of each q_i against
       its mux window (``ser_setup_min_ps``, ``ser_hold_min_ps``) at every corner; the lane at every
       corner.
   * - DR-6
     - A 1010 pattern through the quarter-rate mux toggles only on bit boundaries, so write DQS arrived
       edge-aligned with DQ (24 ps outside a 76 ps eye); a bench DRAM sampling at ideal times hid it.
     - high
     - Write DQS through its own delay line ahead of its pre-driver, centred by writing and reading back;
       the bench DRAM captures DQ on its received DQS.
     - Lane: write DQS runs through its own ``dly_line`` ahead of its driver, its code chosen in the
       same run from the delay paths' table; every write bit is counted as the bench DRAM captured it on
       its received DQS (``write_bits``, ``write_errors``). The training of write DQS is not built yet.
   * - DR-7
     - A binary switched-load cell put 32 LSB of load on one node: a 4 GHz DQS kept 21% of its swing and was
       lost for codes of 32 and up; at 8 LSB the 164 ps edge exceeded the 125 ps half period.
     - high
     - 3 ps step at tt; code[5:2] thermometer over 15 cells of 4 LSB plus a fine cell on code[1:0]; no node
       above 4 LSB; monotonic by construction.
     - Bench ``delay`` (tb/blocks/dly_line.sp): swing and DCD at every code on a 4 GHz pulse train
       (``dly_min_swing_pct``, ``dly_max_dcd_ps``), rows ``dqs_delay_step`` and ``dqs_delay_range`` at every
       corner, and the planted fault ``tests/faults/dly_load_wrong_net.patch``.
   * - DR-8
     - The read DQS path had no gate: a BL16 write clocked the demux dividers to an odd state, idle DQS lines
       let crosstalk toggle the receiver, and the first read came out word-rotated; the DRAM model had no
       preamble.
     - high
     - Transistor gate in dqs_rx opened after the preamble; demux dividers held in reset while it is
       closed; DRAM model with preamble and postamble; gate training in the logic.
     - Lane: the gate in ``dqs_rx`` opens inside the DRAM's static preamble and the demux dividers are
       held in reset while it is closed; the read follows the writes after a turnaround in the same run,
       and every read bit is compared. Bench ``blocks`` (tb/blocks/dqs_rx.sp): no toggle through a closed
       gate. Gate training is not built yet.
   * - DR-9
     - Latching new codes while data flows changed six bits at once at mid code (011111 to 100000): a late
       MSB passes through 000000 (72 ohm) and drops the far-end high to 179 mV; ODT glitches the same way.
     - medium
     - Codes staged; all twelve bits load on one 1 GHz edge only while the output enables and ODT are
       off. Since the change C-1 below, one register per byte (``codereg``) does this for all 18 drivers,
       waiting until every oe and odt of the byte is off.
     - Bench ``blocks`` (tb/blocks/predrv.sp, codereg with a driver and the rest of the byte's code
       load): a load request while oe, odt, oe_dqs or odt_dqs is high changes nothing, and a load while
       idle changes all twelve bits on one edge; lane: the update 31 to 32 between bursts 1 and 2;
       ``rtl/regs.sv`` raises the byte's load only while every oe and odt is off (its unit bench in
       ``make test``); bench ``logic`` asserts through every case that the staged codes change only
       when a calibration stages them.
   * - DR-10
     - The budget's 40 mV of bounce left out the package resonance: 0.5 nH with 2 nF peaks at 1.4 ohm at
       159 MHz; a resonant burst rings 174 mV; VDD bounce reaching the pull-up's gate had no term.
     - medium
     - On-die decap 8 nF + 0.25 ohm (peak 0.32 ohm); VDD decap 4 nF; the eye budget gains a VDD term.
     - ``bench/pkg.sp`` holds 8 nF + 0.25 ohm (VDDQ) and 4 nF + 0.25 ohm (VDD); the lane's check deck
       ``bench/check_pkg.sp`` prints its bounce for PRBS7 and a resonant burst at each corner; the lane's
       eye is measured with the package and the aggressors on. ``make ssn`` is not built yet.
   * - DR-11
     - 15 aggressor drivers made the lane about 6 CPU-s a bit (30 min a corner) and the zq run about 3.5 h.
     - high
     - Aggressors on one pattern are one instance with ``m`` (lane: two neighbours plus ``m=13``; zq:
       ``m=15`` in phase); zq stops when done; each bench prints its CPU seconds.
     - Lane: the two neighbours on their own drivers and the other 13 as one ``drv mult=13`` (ngspice
       passes no ``m=`` into a subcircuit's OSDI devices, so ``drv`` takes ``mult``); ``zq``: one leg's
       supply currents copied 89 times. Each bench prints its CPU seconds; the README records them.

Second reading (R2-1 to R2-3)
-----------------------------

A second reading of the plan and the specification, with no simulation, gave three cases; the plan's
revision 2 answers them with its DQS timing rules. Each held for the plan as it was. What stands today:

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R2-1
     - The last word of a read burst stays in the demux when DQS stops: no edge after the one that samples
       the last bit, and the gate then resets the dividers.
     - high
     - A toggling read postamble long enough to push the last word into the FIFO; the gate closes after it.
     - Lane: the bench DRAM sends an 8 UI toggling postamble and 4 UI static, the gate closes in the static
       part, and every read bit is counted (a word left in the demux counts as errors). ``rtl/deser.sv`` (its unit bench: two bursts back to back, a
       DQS clock that stops after the postamble, every bit checked) needs up to 11 DQS edges after the
       last bit at offset 1, where an 8 UI postamble gives 9 at tt: closed by R4-2, and the lane times
       the last word on the transistor demuxes (R4-2 below).
   * - R2-2
     - The read-DQS path's insertion (receiver and 16 cells) makes the first strobe edge sample D1 or
       later; a self-synchronising checker would hide the lost D0.
     - high
     - A toggling read preamble, write DQS launched whole UIs early, the whole-UI offset trained per bit.
     - Lane: a 4 UI toggling preamble, whose toggles dqs_rx passes from the first (R4-1, R4-9); write DQS
       is launched whole UIs early and trimmed as ``rtl/train`` finds on the model with the lane's own
       delay table (tb/lane_codes.py); ``rtl/train`` finds each bit's
       whole-UI offset on the read model from a word that no rotation maps onto itself, and the lane
       compares both of its back-to-back reads bit for bit at that offset, D0 and D31 included (R4-4).
       ``rtl/deser.sv`` takes each word at a trained offset 0 to 15 and ``rtl/ser16to8.sv`` shifts the
       write stream by whole UIs (unit benches in ``make test``).
   * - R2-3
     - Lane dividers without a reset start 500 ps (4 UI) apart.
     - high
     - A reset released on the same 2 GHz edge in every lane.
     - ``div2`` takes a reset retimed on the 2 GHz clock (bench ``blocks``: tb/blocks/div2.sp), and
       tb/blocks/lanes2.sp runs two whole lanes (clkbuf, div2, retime8, ser8to4, mux4to1) from opposite
       divider states: after the reset both send the same 16 bits on the same UIs at tt, ss_wire2 and
       ff_cold (skew under 0.04 ps). With both resets held off, 7 of 16 UIs differ (a hand run).
       ``rtl/ser16to8.sv`` derives the word clock from ck1g with its reset taken on a known edge.

Revision 2 (R3-1 to R3-5)
-------------------------

Found on the revised plan with the transistor blocks' measured figures. What is not built stands in
``signoff/pending`` through the rows it names.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R3-1
     - A fixed 8 ns step samples PRBS7 bounce at two phases only; the comparator sees half the die's
       bounce, so a part at threshold 21.5 ends on 21, 22 or 23.
     - high
     - Each step starts after 0 to 3 LFSR-drawn word clocks; 24 settled decisions averaged; a quiet VDDQ
       sense pad is the fallback.
     - ``zq_fsm`` draws 0 to 3 word clocks a step from a 7-bit LFSR (``make test`` checks every step of
       8, 10, 12 or 14 ns with its clock high 4 ns); bench ``logic``: 8 calibrations at random bounce
       phase on the model; bench ``zqmodel``: ``zq_dither_lsb`` at every corner. With 12 + 12 settled
       decisions it was 2 LSB at ss_hot (the pull-up loop took on the pull-down code's dither); change C-2
       below (24 + 24) meets it at all five corners (doc/failures.md).
   * - R3-2
     - A read gate placed on 1 ns edges cannot always open inside a 500 ps static preamble.
     - high
     - Gate enable through the quarter-rate path (1 UI steps); 4 UI static pre- and postamble; gate
       training.
     - Not built yet (the lane's gate is a bench control today): gate training in ``rtl/train``, the gate
       enable through the quarter-rate path, the DRAM's 4 UI static postamble, the lane's two reads back
       to back (``signoff/pending``).
   * - R3-3
     - Tracking that alternates n and n + 1 rounds a tie up to 1 LSB; after the chop the loop slews, so
       an offset survives into the code.
     - medium
     - Re-converge after the chop, then 12 + 12 settled decisions; quantisation budgeted at 1 LSB.
     - ``zq_cnt``: settled decisions straight, chop, re-convergence to the next reversal (at most 8
       decisions, not counted), as many chopped, rounded-half-up mean (12 + 12 as revision 2 asked, 24 + 24
       since C-2); ``make test``: 1.5 and 3 LSB offsets of each sign leave the codes of the offset-free
       comparator exactly; bench ``logic`` and ``zqmodel``: 6 mV of each sign on the model.
   * - R3-4
     - Both circuit faults reran all of ``blocks`` at five corners; a CI run came to about 250 CPU-min.
     - medium
     - Faults on short benches of their own part, ``delay`` and ``zqmodel``.
     - Benches ``delay`` (the delay line's deck alone, 47 CPU-s at tt) and ``zqmodel`` exist; the delay
       cell's fault reruns ``delay``.
   * - R3-5
     - Read DQS reaches the slicers through 1.4 to 2.6 UI of unmatched delay that VDD bounce modulates.
     - medium
     - The read-DQS path's delay against VDD measured at every corner; the model's read margin carries it.
     - Bench ``blocks`` (tb/blocks/dqs_vdd.sp): the read-DQS path from the pads through ``dqs_rx`` and
       ``dly_line`` to the slicers' clocks at VDD and +-10 mV, at codes 0 and 63: ``dqs_vdd_ps_per_mv``
       0.64 at tt, 1.09 at ss_wire2, 0.38 at ff_cold (code 63 the worst). The model's read margin that
       carries it is not built yet (``read_margin``, a stretch row).

Changes after the reviews
-------------------------

Changes to the architecture made while building it, each with the cases worked through it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - change and the case that asked for it
     - severity
     - cases worked through the change
     - test or run that covers it
   * - C-1
     - The staged code registers move out of every pre-driver into one register per byte, ``codereg``,
       whose outputs are the byte's code bus to its 18 pre-drivers. Case: the registers were 192 of the
       pre-driver's 328 FinFETs, static between loads; the lane holds six drivers, so a third of its 3687
       FinFETs were evaluated at every Newton iteration for nothing, and the lane did not end within its
       CI limit.
     - medium
     - A lane whose oe or odt is on while another's is off: the byte's register waits until every oe and
       odt of the byte is off (DQ and DQS), so no driver sees a code change while it drives or
       terminates. The bus (1 mm, about 250 ohm and 150 fF as two halves from the byte's centre) must
       settle within the cycle after a load that the logic keeps idle: 0.28 ns at tt, 0.42 ns at
       ss_wire2. The pre-driver's data path, sizes and figures are unchanged.
     - Bench ``blocks`` (tb/blocks/predrv.sp): the DR-9 checks plus loads refused while oe_dqs or
       odt_dqs alone is high, ``codereg_settle_ps`` at five corners (205 to 419 ps); pre-driver edges,
       delay, DCD and skew within 0.04 ps of the per-lane register's at tt. Lane: one ``codereg`` for its
       six drivers (2635 FinFETs in all).
   * - C-2
     - The ZQ loops start by successive approximation and average twice as many settled decisions: 6
       SAR decisions from 100000 (one bit each), a one-code ramp to the first reversal, 24 straight and 24
       chopped settled decisions around the uncounted re-convergence, rounded-half-up mean of 48 (revision
       2: a ramp from 011111 and 12 + 12). Case: on the model at ss_hot with 15 aggressors and 6 mV of
       offset, 12 + 12 gave a dither of 2 LSB (PD 40-41, PU 45-47): about 0.8 mV rms of VSSQ bounce at the
       PD comparison (a code is about 1.7 mV at the pad) tips the rounding of a mean that a bang-bang loop
       leaves near n + 1/2, and the PU loop follows the PD code. A quiet VDDQ sense for the reference and
       faster reference taps each left 2 LSB on the model (doc/failures.md); 24 + 24 halves the noise in
       each mean, and the SAR start pays for the longer averaging in steps.
     - medium
     - Worst sequence 6 + 63 + 1 + 63 = 133 steps, 1.45 us at the mean step (its 127 loop steps are one
       period of the 7-bit LFSR, so from any LFSR state), under the 1.9 us time-out and the 2 us row; a
       SAR decision that the bounce tips is walked back by the ramp; rails, open and short still end on
       four outward decisions and the checks (12 decisions for an open or shorted pin). The transistor
       ``zq`` run at tt costs 3814 CPU-s in CI (2558 with revision 2's sequence, hand run; the plan: 26
       CPU-min), and CI's wall time grew with it past the project CI's two hours; the bench now closes the
       two loops in two runs side by side (run B replays the model's pull-down decisions, tb/zq_replay.sv),
       46 minutes of wall time in the CI run of 3bc3d5b (4280 s in all), the CPU unchanged.
     - ``make test`` (309 checks: every SAR decision settles its bit, SAR ends at every threshold, the
       worst case 127 decisions in 1.452 us); bench ``logic`` at tt (its step check knows the SAR's
       moves); bench ``zqmodel`` at five corners: dither 0 to 1 LSB, calibration 1.39 to 1.46 us,
       impedances and mismatch met; bench ``zq`` on transistors at tt (CI of 6cd4691): PD 23, PU 27 in
       1.307 us, the model beside it 23 and 26.
   * - R4-5
     - The ZQ loops' successive approximation starts from 011111, as the specification starts the codes
       (MSB low, the rest high), in place of C-2's 100000. Each trial has the bit under test low and every
       lower bit high; a decision for a higher code sets that bit, and the next bit down is cleared for
       the next trial. Case: the review found the SAR starting at 100000.
     - low
     - An ideal comparator now leaves the SAR on the smallest code above its threshold instead of the
       largest below it, so the ramp's first step goes down, not up. The six decisions, the settled
       decisions and the length are unchanged: 113 decisions for a loop pair without offset, 127 at
       worst (1.452 us in the unit bench), 12 for an open or shorted pin. zq_cnt's live codes now reset
       to 011111, as the staged codes always did.
     - ``make test`` (zq_unit, 310 checks: the first code of each loop is 011111, every SAR decision
       settles its bit, the sweep on the ideal comparator ends on n + 1 at every threshold); bench
       ``logic`` at tt (run zqstart-logic-tt: 847 checks, 0 failures; the planted fault
       ``pu_counter_inverted`` on a copy: 298 failures); bench ``zqmodel`` on the model, 32 calibrations
       a corner (runs zqstart-zqmodel-CORNER): PD/PU codes, R_pu/R_pd, mismatch, longest calibration,
       dither are tt 23/26, 38.94/39.14 ohm, 0.50 %, 1.413 us, 0 LSB; ss_hot 41/46-47, 39.18/39.52 ohm,
       0.87 %, 1.461 us, 1 LSB; ff_cold 12-13/11-12, 38.47/38.44 ohm, 0.12 %, 1.391 us, 1 LSB; ss_cold
       33/44, 39.53/39.56 ohm, 0.08 %, 1.449 us, 0 LSB; ss_wire2 as ss_hot. These are the figures that
       doc/failures.md records for the start at 100000.
   * - R4-2
     - ``deser`` writes the word holding a burst's last bit on the ``wclk`` rise that the demux reset
       makes when the gate closes, as well as on the rise two strobe edges after each load; its byte
       count restarts at the first load after the gate opens. Case: the word reached the FIFO r + 4 edges
       after the edge sampling the last bit (r up to 7), and an 8 UI toggling postamble leaves 9, so
       offset 1 lost the last word and at ff_cold training flagged 7 bits of 16.
     - high
     - The odd demux loads the word's last byte 2 edges after it completes, 9 after the last bit's
       sampling edge at every offset; closing the gate in the static postamble then writes it, and a
       gate that closes before that load writes nothing. Two reads back to back: the count restarts on
       the second read's first load, and the FIFO keeps the first read's words through the gate's close.
       With the bench DRAM's 4 UI toggling preamble the offsets the model reaches had exactly the r + 4
       edges the old count needed; the new one leaves 2 to spare.
     - ``make test``: deser unit bench, every offset 0..15 with exactly 9 edges after the last bit (the
       old deser gave one word of two at offsets 1, 2, 9 and 10), 8 edges at offset 1 loses the word;
       bench ``logic`` at tt (``signoff sim`` on commit 70a6508: 1300 checks, 0 failures, 26 cases), case
       ``last_word`` (offsets 0 to 4, two reads back to back, 512 bits an offset compared) on the read
       model of every corner (``tests/cases/rd_model/``, from the ``BLOCKS=rdmargin`` runs of commit
       0a22732); bench ``blocks`` part rdmargin runs the same case at each corner with its own
       parameters: 83 checks, 0 failed at all five.
   * - R4-11
     - The last word goes into the FIFO within 2 strobe edges of completing, not 4.
     - low
     - As R4-2: the odd demux's load is the second edge after completion, and the gate's close raises
       ``wclk`` once the strobe has stopped.
     - As R4-2 (deser unit bench; ``logic`` case ``last_word`` at the five corners' read models).
   * - R4-3
     - ``train``'s whole-UI offset scan probes codes 24 and 40, then 8 and 56, both ends (0, 63), then
       every 8 and 4 codes; centring sweeps codes 0 to 63 at the offset found. Case: at ss_wire2 the
       probes 4, 12, ... stepped over bits that read only in the lowest codes, and 5 bits were flagged.
     - medium
     - A window found at 24 or 40 is whole at every corner but ff_cold and lies in the lower codes,
       where the strobe path's VDD sensitivity is smaller; a bit that reads only in codes 0..3 or 60..63
       is found at the end probes.
     - ``make test``: train unit bench, windows only in codes 0..3 and 60..63; bench ``logic`` at tt
       (commit 70a6508), case ``end_windows``: the bit reading only in codes 0..3 trained at code 0, the
       one reading only in 60..63 at code 63, no flag, 36 checks passed (the same case and ``whole_ui``
       by hand with vvp on ``tests/cases/rd_model/`` at the four other corners, commit 2fad598: no flag,
       36 checks each, 0 failed); bench ``blocks`` part rdmargin
       at tt, ss_hot, ss_cold, ff_cold and ss_wire2: ``read_flagged_bits`` 0 and ``read_train_failures``
       0 at each (commit 0a22732; tt by ``make training-plot`` on 70a6508).
   * - R4-12
     - A pass window that reaches code 0 or 63 is placed half a whole window inside its inner edge; the
       whole width is the mean of the byte's uncut windows, or the widest part seen when every window of
       the byte is cut, and never less than the part the bit shows (clamped to the line's range).
       Case: at ff_cold the line's range is 1.14 UI and about half the bits have only cut windows, whose
       middle lands about 0.12 UI off centre.
     - low
     - ff_cold: four of eight windows cut in each of the two trainings, read margin 0.339 UI on the model
       (the slow corners 0.256 to 0.268); a window seen over less than half its width sits at the end code.
     - ``make test``: train unit bench (cut windows at both ends, every window of a byte cut); bench
       ``logic`` case ``end_windows`` (windows cut at each end with about 70 % inside); bench ``blocks``
       rdmargin at ff_cold (commit 0a22732).

Revision 3 (R4-1 to R4-12)
--------------------------

Found by reading the landed lane, its decks and logic and the CI figures, and by an independent reading of
the revised plan. R4-2, R4-3, R4-5, R4-11 and R4-12 changed the logic; their rows in the table of changes
above give the cases worked through them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R4-1
     - ``dqs_rx`` passed 104 of 106 strobe edges at ss_hot and ss_wire2: a full-strength cross-coupled
       pair after its mirrors formed a latch that the first, small preamble toggles after the channel
       could not flip, and its tail came from 10 kohm under a PMOS diode, so it fell at slow, hot, low VDD
       and high rfac together.
     - high
     - Each output node is pulled down by a copy of one input side's current and up by half the tail, so
       it switches at the lines' crossing; the tail and half-tail take their gate from a constant-gm loop
       (3 kohm x rfac, with a start-up); the first inverters are coupled at a quarter of their strength
       (DCD at the crossed corners).
     - Bench ``blocks`` (``tb/blocks/dqs_rx.sp``): the DRAM's read strobe through ``chan3`` onto the ODT,
       28 of 28 edges passed from the first toggle at all five corners and the four crossed corners;
       delay 29.9 / 26.1 ps at 150 / 300 mV at tt, 41.2 / 35.9 ps at ss_wire2, DCD at most 0.74 ps at the
       locked corners and 2.46 ps at the crossings (commit dd6ccf9); the lane's delays deck swallows no
       edge at ss_hot or ss_wire2; rows ``prbs_corners`` in CI.
   * - R4-2
     - The last word reached the FIFO r + 4 edges after the last bit's sampling edge.
     - high
     - See R4-2 in the changes above.
     - ``make test`` (deser); bench ``logic`` case ``last_word`` at five corners' read models. Bench
       ``lane``: its read run times the word holding each read's last bit on ``spice/demux.sp``, its
       outputs settled ahead of wclk's rise and of the reset's (``read1_wclk_margin_ps``,
       ``read1_rst_margin_ps``), and compares it; ``signoff sim`` on commit 357017c, schematic: 221 and
       279 ps at ss_wire2, 236 and 316 ps at tt, every bit of both reads right. The demux reset is the
       gate carried through a copy of the read line, so the gate's close reaches the demuxes after the
       edges still in the line.
   * - R4-3
     - The offset scan stepped over windows in the lowest codes at ss_wire2.
     - medium
     - See R4-3 above.
     - Bench ``blocks`` part rdmargin: no flag at all five corners; bench ``logic`` case ``end_windows``.
   * - R4-4
     - The lane took its driver codes from a one-leg sweep, its delays from its own table and its gate
       from a bench control, so no logic fault could move a lane row.
     - high
     - At each corner the lane runs ``zq_fsm``/``zq_cnt`` once on the ZQ model (15 aggressors) and
       ``train`` on the read model built from its own delays table (the read path through the channels onto
       the ODT, its VDD slope from a 20 mV step in the same deck) and the slicer deck (``tb/lane_codes.py``,
       ``tb/lane_train.sv``); the codes, the gate's UIs, the read offset and code and the write-DQS launch
       and code go into the deck.
     - Bench ``lane``: the codes it used are printed beside its figures at every corner. In the CI run
       of commit 3fc3d5b both reads read every bit at tt, ss_hot and ss_cold (256 bits, no error); at
       ss_wire2 one bit of each read was not delivered (``signoff/pending``, ``prbs_corners``).
   * - R4-5
     - The ZQ SAR started at 100000.
     - low
     - See R4-5 above.
     - ``make test`` (zq_unit: first code 011111 in each loop).
   * - R4-6
     - CI took 71 minutes on 8 cores and 116.5 on a slower machine, set by the lane and the ``zq`` runs.
     - high
     - Lock reordered (the ZQ loop's rows first); each lane run holds only what its sequence drives; the
       ``zq`` deck's cost per simulated ns looked into (R4-8).
     - CPU per bench and corner and ``.ci/run``'s wall time in the README. The lane's three runs cost
       65 % of the old deck's on one machine (aim 40 %); the whole bench then went from 3727 to 2675 CPU-s
       at tt side by side, with the delays deck's step and split and trtol 7 in the write runs; ``zq`` is
       unchanged and sets the wall time (doc/failures.md): not met.
   * - R4-7
     - No byte top for the flow; a stale ZQ plot; comments citing a plan; long file headers.
     - medium
     - Headers cut and plan citations removed in the files changed here; ``rtl/phy_byte.sv`` comes with the
       flow.
     - ``make test``: ``rtl/phy_byte.sv`` (eight DQ lanes, a byte of the two) in its unit bench, 22 checks with the
       reset test, and in Yosys with no latch (17 878 cells). Its flow and the ZQ plot from the current
       logic are not built yet.
   * - R4-8
     - Cutting the ZQ loop into more seams would close part of it on the model's state.
     - high
     - The two runs stay, each closed on transistors from its start. The cost per ns comes from ngspice
       cutting trtol to 1 for the whole deck once it holds XSPICE devices: each aggressor edge then costs
       about 70 time points. A looser trtol between comparisons halved the iterations but stalled run B;
       Gear with it cut run A's iterations by 41 % but stopped run B at the same step (1175 ns).
     - Bench ``zq`` prints its CPU per simulated ns for each run; the attempts are in doc/failures.md.
   * - R4-9
     - A gate opened after the preamble would block D0's sampling edge, a preamble toggle.
     - medium
     - The gate opens in the static preamble before the first toggle and closes in the static postamble,
       placed by gate training, through a ``mux4to1`` on the quarter-rate phases.
     - Bench ``blocks`` (``dqs_rx`` counts edges from the gate's opening in the static preamble); bench
       ``lane``: two reads back to back, every bit compared at the trained offset.
   * - R4-10
     - Aggressor leg gates driven from sources would drop their pre-drivers' charge from the die's VDD.
     - medium
     - Each aggressor group is one ``predrv`` and one ``drv_leg`` with the same ``mult`` on the die's VDD
       (already so in the landed deck).
     - Bench ``lane`` prints the die's VDD bounce over the eye burst (``vdd_bounce_mv``, 6.3 mV at tt).
   * - R4-11
     - "Within 4 strobe edges" could not be built.
     - low
     - See R4-11 above.
     - As R4-2.
   * - R4-12
     - Windows cut at code 0 or 63 were centred on what passed.
     - low
     - See R4-12 above.
     - Bench ``blocks`` rdmargin at ff_cold; ``logic`` case ``end_windows``.

Revision 4: the byte's floorplan (R5-1 to R5-9)
-----------------------------------------------

The floorplan and its long nets (``doc/floorplan.md``) change the plan, so they were reviewed the same
way: a reader with no part in them, given the specification, the plan and the floorplan with the
circuits on its nets, worked cases by hand (RC ladders from the flow's RC table, wire_x = 2 on R and C)
and ran no simulation. R5-9 came from ``make ssn``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R5-1
     - The word buses cross the byte from the 16:8 stage in the centre block to each slice's retime8,
       up to 400 um, but the deck carried a 100 um leaf from an ideal 100 ohm source. Repeated like the
       code bus, DQ0's word would land about 0.9 ns after launch and DQ7's after 0.2 ns, all captured
       on the same balanced ck1g edge.
     - high
     - Every slice's word bus is routed at the farthest slice's length, 400 um of M5 with a repeater
       every 100 um, driven by an output cell of the kit's BUFx2 strength and launched by the logic's
       flops on a ck1g made from the same balanced tree and rstb; retime8 takes each word one ck1g
       edge after its launch.
     - Bench ``lane``: the launch flops, driver and 400 um bus in the victim's serializer runs, and
       the worst setup and hold at retime8 over the codes and eye runs (``word_setup_ps``,
       ``word_hold_ps``; lofzq/capture.py): 409 / 532 ps at ss_wire2, 822 / 174 ps at ff_cold, 781 / 210
       ps at tt (``signoff sim``, commit 205e278).
   * - R5-2
     - The pad strap (0.95 ohm, 1.9 ohm at wire_x = 2) is in series with the 40 ohm driver and not
       calibrated out, vias were not modelled (one cut per strap track adds about 2.5 ohm), and the
       impedance rows were measured at the driver, not at the bump.
     - high
     - Via arrays per level (1024 cuts for V1 to V3, 512 for V4 and V5, 256 above) in one strap
       block, ``spice/pad_strap.sp`` (1.15 ohm, 2.29 ohm at wire_x = 2), used by every deck with a
       driver on its pad. The impedance rows are measured at the bump through it. The strap is not
       calibrated out: every binding impedance row holds with it (``doc/floorplan.md``).
     - Bench ``zqmodel`` at every corner (tb/zqmodel_drv.sp at the bump): pull-up 40.50 to 42.81 ohm,
       pull-down 39.29 to 41.13 ohm, mismatch at most 4.10 % (``signoff sim``, commit fdb8d7a); the
       stretch pull-up row misses at ss_wire2 (42.81 against 42 ohm).
   * - R5-3
     - The read words and their DQS-domain clocks cross from each DQ slice to ``deser`` in the centre
       block, up to 400 um, and were not listed among the long nets.
     - medium
     - Each slice's eight read bits and the demuxes' clock travel as one matched bundle (same layer,
       tracks and repeaters), so their flights cancel at the FIFO's write.
     - Bench ``blocks`` at every corner (tb/blocks/read_bundle.sp): a DQ slice's bundle over 400 um into
       deser's write edge, with the bits' setup, hold and flight against the clock's.
   * - R5-4
     - The code bus's 0.85 to 0.95 ns settle at ss_wire2 leaves out a temperature coefficient on the
       metal (about +74 ps at 110 C), the other half byte's branch on the same driver and two more
       pre-drivers (20, not 18): about 1.05 ns, past one 1 GHz cycle.
     - medium
     - None needed: ``regs`` holds every oe and odt off for a whole 500 MHz clock after a load
       (``code_hold``), 2 ns, and the lane's code run starts its next burst 1.25 ns after the load.
       ``spice/wire.sp`` carries no temperature coefficient (``doc/floorplan.md``).
     - ``make test`` (regs unit bench: code_hold); bench ``lane`` (code run, a 31 to 32 update between
       bursts) at every corner.
   * - R5-5
     - The tree above the clock leaf has about four repeater stages; at 2.2 ps of duty error a stage
       (the leaf's figure at tt) the phases could reach the clkbufs 11 ps off duty.
     - medium
     - The tree's stages are inverting, so a stage's duty error is undone by the next
       (``doc/floorplan.md``).
     - Bench ``blocks`` at every corner (tb/blocks/clock_tree.sp): the tree from the clock entry to a
       clkbuf, with the phases' duty and spacing (doc/failures.md).
   * - R5-6
     - rstb on one track reaches the slices 70 to 85 ps ahead of the clock phases over the whole tree;
       launched on a ck0 rising edge it could meet div2's retiming edge.
     - medium
     - rstb is launched at the clock entry on ck0's falling edge, so it reaches div2 about 250 ps from
       the retiming edge, less that difference (``doc/floorplan.md``).
     - Bench ``lane``: rstb released between two ck0 edges over its leaf; bench ``blocks``
       (tb/blocks/lanes2.sp): two lanes from opposite divider states; (tb/blocks/clock_tree.sp): rstb
       over the whole tree, its margin to div2's retiming edge.
   * - R5-7
     - Complementary phases on adjacent tracks would couple about 4 ps per level into the 90 degree
       spacing.
     - low
     - The phases run in the order ck0, ck1, ck2, ck3 with a VSS shield between each pair
       (``doc/floorplan.md``).
     - Bench ``blocks`` (tb/blocks/clock_tree.sp) with each phase's coupling to its shields as capacitance
       to ground.
   * - R5-8
     - ``dqs_buf``'s sizing comment gave its load at wire_x = 1 twice too high.
     - low
     - Comment corrected (47 fF and 251 ohm).
     - Read.
   * - R5-9
     - ``make ssn``: with 15 aggressors on bursts whose period divides the 2 ns word clock, the ZQ
       model's codes spread 2 LSB (tt with bursts of 8, ss_hot with bursts of 1), because the
       sequencer's random step lengths move in whole word clocks and every decision sees the
       aggressors at the same phase.
     - medium
     - Open: step lengths in fractions of a word clock, or decisions averaged over a burst period.
       The specification's dither row, with PRBS7 aggressors, is met at every corner.
     - ``make ssn AGGR=15`` (README); ``signoff/pending``, ``zq/burst_dither``.

Revision 5: the logic placed and routed (R6-1 to R6-16)
-------------------------------------------------------

R6-1 to R6-4 come from the first flow on the flat byte top (``doc/failures.md``). R6-5 to R6-9 were found by
a reader with no part in the plan, who read the specification, the plan, the logic and the stock flow's
block mechanism and counted one module's cells with Yosys on the kit's slow libraries. R6-10 to R6-16 come
from reading the landed netlists, decks, plots and documents and from runs: read training at ff_cold,
``make zq RZQ=open`` and ``make test`` on a clean clone, and a lane on a lossier channel.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R6-1
     - The flat byte top, about 21,000 cells, took 23 CPU-min to global routing and had not finished
       detailed routing after 30 minutes.
     - high
     - Two levels through the stock flow's own block mechanism (``flow/``): ``dq_lane`` and
       ``byte_ctl`` routed once each, the top with their eighteen instances. Open: the blocks route
       (585 and 1,162 CPU-s at NUM_CORES = 4, over the 1,200 CPU-s of the whole bench; ``byte_ctl``
       meets timing alone once its read settings start at flops), and the top misses its word-to-ck1g
       crossings (R6-6).
     - ``make flow``; ``signoff/pending``, ``bench/flow``.
   * - R6-5
     - The stock flow's block rule names a typical view that a run with CORNERS does not write, and
       asap7 defines no slow or fast library list.
     - high
     - ``flow/run.sh`` gives every level the platform's WC and BC lists with the blocks' own slow and
       fast views, copies the slow view under the typical name for the top's synthesis at WC, and
       fails unless each level's logs show each view read at its own corner.
     - ``make flow``: both blocks pass the check; the top's logs are not reached yet.
   * - R6-6
     - ``gate_edges``' clears were timed as recovery paths against a strobe edge, and ``gate`` was
       no clock.
     - high
     - The strobe-domain clocks (``rd_wclk``, ``dqs``, ``gate``, and ``rd_rst``, which clocks
       ``deser``'s burst flag) and the ZQ clocks are asynchronous clock groups in every level's SDC,
       each crossing named with its reason; nothing is a false path. Open: at the top the word clock,
       now from a divider of the top's own, still reaches ``byte_ctl`` about 650 ps after ck1g reaches
       the lanes, and the word-to-ck1g crossings miss (-646 ps setup, -131 ps hold after the clock
       tree; ``doc/failures.md``, Flow).
     - ``make flow``; rows ``flow_setup_slack`` and ``flow_hold_slack`` (pending).
   * - R6-8
     - A 2 ns ``ck1g`` in the top's SDC alone would leave the sixteen lanes timed at 1 ns.
     - medium
     - One clock file, ``flow/clocks.tcl``, read by every level's SDC. Open: the fault
       ``sdc_fast_clock_2ns`` comes with bench ``flow``.
     - ``signoff/pending``, ``fault/sdc_fast_clock_2ns``.
   * - R6-2
     - ``deser``'s write pointer had 250 ps from ``rd_wclk``'s fall to its rise, less about 50 ps of
       skew: -84 ps at the slow corner after the clock tree.
     - high
     - The burst's first byte is marked by a flop on the gate's opening (``wrst`` falling), at least
       11 UI ahead of the first rise, so every rising-edge decision comes from state a whole cycle old
       and no flop runs on the fall. Words are written to the FIFO rotated, with their position beside
       them, so the read byte reaches the FIFO through two gates.
     - The ``deser`` unit bench (65 checks, openings that load no byte and one byte); bench ``logic``'s
       ``last_word`` case with its back-to-back reads. Row ``flow_setup_slack`` (pending until the flow).
   * - R6-3
     - ``train`` ended its centring with eight bits' window arithmetic and a division in one 2 ns
       clock: -5 ns.
     - high
     - The offset scan and the centring sweep one bit at a time on one window tracker, each bit's
       code is written in a clock of its own (two for a cut bit, its width and then its code), and the
       mean of the whole windows comes from a restoring divider, one quotient bit a clock.
     - The ``train`` unit bench (1,152 checks); bench ``logic`` at tt in CI 815cabe (0 failures in
       1,409 checks over 29 cases, 0 unknowns after reset); row ``flow_setup_slack`` (pending until
       the flow).
   * - R6-4
     - ``gate_edges``' 7-bit saturating counters needed about 550 ps a strobe edge against 250 ps.
     - medium
     - Each edge steps a 4-bit Johnson counter, a wrap flag, a Johnson counter of eights and a flag
       from the 65th edge, decoded in the word clock after the gate has closed: at most three gates
       between two edges.
     - The ``gate_edges`` unit bench (475 checks: every count from 0 to 130 edges, one-UI gates at
       eight phases); bench ``logic``.
   * - R6-7
     - ``train`` alone mapped to 7,311 cells on the kit's slow libraries, twice the plan's share, and
       no budget counted tie cells.
     - medium
     - Each level is mapped in ``make test`` (``tb/rtl/map_cells.sh``: Yosys onto the slow RVT
       libraries, tie cells included) and printed against its budget. Only ``train``'s state and output flops are reset (155, from 691).
     - ``make test``: ``dq_lane`` 1,388 of 2,000, ``byte_ctl`` 3,747 of 4,500,
       ``phy_slice``'s own cells 2,210 of 3,000 (commit f54be5d; ``byte_ctl`` 3,544 in CI 815cabe,
       before its read settings went onto flops).
   * - R6-9
     - ``phy_byte`` left ``train``'s ``res_load`` open, so after training the settings fell back to
       registers that reset to zero; each byte carried the slice's ``regs`` and ``zq_top``.
     - high
     - ``phy_slice`` holds ``regs`` and ``zq_top`` once beside sixteen ``dq_lane`` and two
       ``byte_ctl``. Each byte's results load into its own register fields on ``res_load``, and an
       APB write in the same clock wins for its register (``doc/regs.md``).
     - The ``phy_slice`` unit bench: the reset test, one byte trained on the read model and read
       back through the controller's path on the trained settings (1,024 bits compared, first and last
       included); ``regs``' unit bench with the load, an override after it and a write in the load's
       clock.
   * - R6-10
     - The lane's read slicers and ``dqs_rx`` took their inputs at the bump side of the pad strap.
     - low
     - The receivers connect at the driver and ODT node in the lane's deck and its read-delay deck
       (the other decks with a strap have no receiver).
     - ``tests/test_lane_deck.py``; the lane at tt and ss_wire2 on commit 86bc0ad (0 errors of 256
       bits, read path 0.2 and 0.9 ps longer); the read models at the four other corners measured
       again (every parameter unchanged, ``tests/cases/rd_model/``); the lane at every corner in CI.
   * - R6-11
     - Committed plots printed paths of the machine that ran them.
     - low
     - Each plot names its run as bench, corner and commit (``lofzq/run_name.py``).
     - ``tests/test_run_name.py``; every PNG of ``doc/img/`` but the floorplan made again on commit
       13b1118 (``make plots``, ``model-eye``, ``training-plot``, ``ssn AGGR=15``), each titled with its run.
   * - R6-12
     - The README ran to 349 lines with the sweeps' discussions in full, and ``gate_edges`` opened
       with a 30-line header.
     - low
     - The sweeps moved to ``doc/ssn.md`` and ``doc/wireload.md``; the README keeps the IP, its
       diagram, results and commands; module headers are two to four sentences.
     - Read.
   * - R6-13
     - At ff_cold with no skew, every bit's window at its trained offset was cut at code 0 and
       ``train`` centred it from the widest cut part, 0.59 to 0.63 UI into the bit (read margin 0.236
       UI on the model).
     - medium
     - When every window of the byte is cut, each cut bit is swept again at the neighbouring
       whole-UI offset. A whole window there that is wider than the cut part takes the bit. A window
       cut at the far end gives the width as the wider part plus half the other, because the line
       spans more than a UI at ff_cold (1.14 UI) and the two parts overlap by an amount no read shows;
       the sum of the two parts put every bit 3 to 4 codes early (``doc/failures.md``).
     - Bench ``logic``'s case ``no_skew`` at ff_cold, every bit unskewed: codes 10 and 11 at
       offset 3 against a mid-bit code of 9, read margin 0.3295 UI against 0.3255 and 0.3230 for the
       skewed trainings of the same run (model; bench ``logic`` in CI 815cabe).
   * - R6-14
     - ``make zq RZQ=open`` raised the open flag but ended with make's Error 1, because bench ``zq``
       printed no ``code_error_lsb`` in the open case.
     - low
     - The bench compares the transistor loop's codes and flags with the model's in every case and
       fails the run on a flag raised by one and not the other.
     - ``tests/test_zq_bench.py``; ``make zq RZQ=open`` at tt: open flag at 0.197 us in both, codes
       31 / 31 kept, ``code_error_lsb`` 0, exit 0; ``make zq RZQ=240``: 23 / 27, 1.307 us, 1 LSB.
   * - R6-15
     - On a fresh machine ``make test`` stopped at "No module named pytest".
     - low
     - ``make env`` builds ``build/venv`` from ``requirements.txt`` when it is missing or out of date,
       every target runs in it, and ``.ci/run`` calls the same step.
     - ``make test`` on a fresh clone with an empty HOME and no project packages installed.
   * - R6-16
     - The lane's read delay measurement refused a whole run when the first DQ edge after the
       preamble lay inside the pairing guard of its strobe crossing, an edge no figure uses.
     - medium
     - The guard holds only the edges the lane averages; a used edge that cannot be paired fails
       with its number, time and crossing.
     - ``tests/test_centring.py``; the lane at every corner in CI.
