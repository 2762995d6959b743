* dram: bench-only DRAM at the far end of the channel: for each line (three DQ, DQS_t, DQS_c) a 40 ohm
* Thevenin source to VSSQ. While the DRAM writes nothing the source sits at 0 V: that is its 40 ohm ODT
* to VSSQ, which terminates write data and write DQS. During a read the source swings 0 / VDDQ with
* 25 ps 20-80% edges (the read driver, 40 ohm), DQS_t/DQS_c edge-aligned with DQ, with a static preamble,
* toggling preamble cycles and a toggling postamble (lofzq.stimulus.dram_read writes them).
* The DRAM's 200 fF of pad and ESD are the far-end pads of chan3 (not counted twice here).
* Write data is captured from the waveforms at these pads, in Python: lofzq.dram.capture samples DQ
* against VDDQ/4 at each crossing of DQS_t - DQS_c, so DQS-to-DQ timing at the DRAM decides the bits.
* The read sources play dram.pwl (time, then dq1 dq2 dq3 dqs_t dqs_c in units of VDDQ) from the run's
* folder; the DRAM's VDDQ is the corner's.
* Ports: dq1 dq2 dq3 (dq2 the victim), dqs_t, dqs_c at the DRAM pads; vssq the DRAM's ground.
.subckt dram dq1 dq2 dq3 dqs_t dqs_c vssq
a_src %vd [s1 vssq s2 vssq s3 vssq s4 vssq s5 vssq] dram_pwl
.model dram_pwl filesource (file="dram.pwl" amploffset=[0 0 0 0 0] amplscale=[{vddq} {vddq} {vddq} {vddq} {vddq}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
* 40 ohm: the DRAM's calibrated ODT and read driver (its own ZQ, not the controller's corner spread)
R1 dq1 s1 40
R2 dq2 s2 40
R3 dq3 s3 40
R4 dqs_t s4 40
R5 dqs_c s5 40
.ends dram
