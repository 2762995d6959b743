check_dram: the bench DRAM's ODT, read driver edges, read DQS preamble and postamble, and write capture
* The controller side is a 40 ohm Thevenin source on the victim DQ and on DQS_t/DQS_c (ctl.pwl, in units of
* VDDQ) and 40 ohm to ground on the neighbours; no channel. Written by tb/lane.py, which also measures:
*   1.0 ns: 16 write bits with DQS centred in each bit: every bit captured, shift 0;
*   5.0 ns: the same bits with DQS one UI late: each strobe takes the next bit (shift 1, 15 bits), so
*           the DRAM's bits follow DQS-to-DQ timing at its pads (DR-6);
*   9.0 ns: a 16-bit read from the DRAM (dram.pwl) into the controller's 40 ohm.
.include bench/dram.sp
.csparam vddq_c = {vddq}
a_ctl %vd [c2 0 ct 0 cc 0] fs_ctl
.model fs_ctl filesource (file="ctl.pwl" amploffset=[0 0 0] amplscale=[{vddq} {vddq} {vddq}] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
R2 c2 dq2 40
Rt ct dqs_t 40
Rc cc dqs_c 40
R1 dq1 0 40
R3 dq3 0 40
X1 dq1 dq2 dq3 dqs_t dqs_c 0 dram
.tran 0.5p 14n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata dram.txt v(dq2) v(dqs_t) v(dqs_c) v(c2)
echo "check_vddq = $&vddq_c"
echo "deck_done = 1"
.endc
.end
