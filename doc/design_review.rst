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
     - STATUS_DR1
   * - DR-2
     - With 240 ohm at mid code at tt, the slow corners need 1.4 to 1.8 times the tt conductance but the
       spans (2.6 PU, 2.0 PD) reached 1.46 and 1.34 times: at ss the code pins at 63, never reverses and
       runs to the time-out (2.56 us), R_pd 8.5 to 14% high.
     - high
     - Spans at least 3.0 (PU) and 2.5 (PD), sized from a one-leg sweep at every corner with 10% beyond the
       worst; 240 ohm at tt near the span's geometric centre (code about 24).
     - STATUS_DR2
   * - DR-3
     - Stopping after two reversals ends one code past the threshold (1 LSB, not 1/2); a bounce flip during
       tracking counts as a reversal; and the comparator offset does not cancel in the PU/PD mismatch
       (epsilon = 4 V_os / VDDQ, 4.8% at 6 mV; 8.6% at ff_cold).
     - high
     - After the first reversal, 12 tracking steps, 6 with the comparator's inputs chopped by transistor
       switches ahead of its filter capacitors; the code is the rounded mean.
     - STATUS_DR3
   * - DR-4
     - RZQ open or shorted was seen only at the 128-step time-out (2.56 us, past the 2 us limit); a good
       part whose pull-up needs code 63.3 at ss_cold was called an RZQ fault.
     - medium
     - At a rail with four outward decisions, one step compares the pad with VDDQ/4 or 3 VDDQ/4: flags
       zq_open, zq_short, zq_rail; previous codes kept on open or short; time-out 96 steps.
     - STATUS_DR4
   * - DR-5
     - All four ser8to4 outputs changed on one 1 GHz edge while the mux's four 125 ps windows tile the
       500 ps period: setup plus hold summed over the inputs was 0 ps, and a 25 ps shift at ss_wire2 left
       one bit stale for 0.2 UI.
     - high
     - Each q_i is retimed on ck_(i+2), so it changes 250 ps before its window.
     - STATUS_DR5
   * - DR-6
     - A 1010 pattern through the quarter-rate mux toggles only on bit boundaries, so write DQS arrived
       edge-aligned with DQ (24 ps outside a 76 ps eye); a bench DRAM sampling at ideal times hid it.
     - high
     - Write DQS through its own delay line ahead of its pre-driver, centred by writing and reading back;
       the bench DRAM captures DQ on its received DQS.
     - STATUS_DR6
   * - DR-7
     - A binary switched-load cell put 32 LSB of load on one node: a 4 GHz DQS kept 21% of its swing and was
       lost for codes of 32 and up; at 8 LSB the 164 ps edge exceeded the 125 ps half period.
     - high
     - 3 ps step at tt; code[5:2] thermometer over 15 cells of 4 LSB plus a fine cell on code[1:0]; no node
       above 4 LSB; monotonic by construction.
     - STATUS_DR7
   * - DR-8
     - The read DQS path had no gate: a BL16 write clocked the demux dividers to an odd state, idle DQS lines
       let crosstalk toggle the receiver, and the first read came out word-rotated; the DRAM model had no
       preamble.
     - high
     - Transistor gate in dqs_rx opened after the preamble; demux dividers held in reset while it is
       closed; DRAM model with preamble and postamble; gate training in the logic.
     - STATUS_DR8
   * - DR-9
     - Latching new codes while data flows changed six bits at once at mid code (011111 to 100000): a late
       MSB passes through 000000 (72 ohm) and drops the far-end high to 179 mV; ODT glitches the same way.
     - medium
     - Codes staged; each lane loads all six bits on one 1 GHz edge only while its output enable and ODT
       are off.
     - STATUS_DR9
   * - DR-10
     - The budget's 40 mV of bounce left out the package resonance: 0.5 nH with 2 nF peaks at 1.4 ohm at
       159 MHz; a resonant burst rings 174 mV; VDD bounce reaching the pull-up's gate had no term.
     - medium
     - On-die decap 8 nF + 0.25 ohm (peak 0.32 ohm); VDD decap 4 nF; the eye budget gains a VDD term.
     - STATUS_DR10
   * - DR-11
     - 15 aggressor drivers made the lane about 6 CPU-s a bit (30 min a corner) and the zq run about 3.5 h.
     - high
     - Aggressors on one pattern are one instance with ``m`` (lane: two neighbours plus ``m=13``; zq:
       ``m=15`` in phase); zq stops when done; each bench prints its CPU seconds.
     - STATUS_DR11

Second review (R2-1 to R2-3)
----------------------------

A second reading of the plan and the specification, with no simulation, gave three cases. Each was run
on the block it names.

STATUS_R2
