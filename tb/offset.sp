offset: tdcmp at VDDQ/2 with chop = 0, one comparison at vinp - vinn = vdiff (mV)
* tb/offset.py runs this deck once per probe. It writes ahead of this text the comparator's per-seed copy
* tdcmp_mc (every device of every instance with its own delvtrand), .param vdiff (mV) and dumpop (1: write
* the operating point, from which the later runs take their .nodeset), and the .nodeset itself.
.csparam dumpop = {dumpop}
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
* vinn: the reference divider's VDDQ/2 tap, with its own 0.5 pF per tap
Xref vref1 vinn vref3 vddq 0 vref
* vinp: VDDQ/2 + vdiff behind the ZQ pad's Thevenin resistance (RZQ in parallel with a pull-down replica near
* RZQ) and the pad's 200 fF of pad and ESD
Vpad padsrc 0 {vddq/2 + vdiff*1m}
Rpad padsrc vinp {rzq/2}
Cpad vinp 0 {200f*cfac}
* ZQ step clock: one rising edge at 50 ps, 20 ps 20-80 %, through 100 ohm
Vck ck0 0 pwl(0 0 50p 0 83p {vdd})
Rck ck0 clk 100
* rstb high and chop low, each through 100 ohm from the logic
Vrst rst0 0 {vdd}
Rrst rst0 rstb 100
Vch ch0 0 0
Rch ch0 chop 100
Xc vinp vinn chop clk rstb outp clk_cn vdd 0 tdcmp_mc
* next stages: a flop's D input on outp, the code counter's clock net on clk_cn
Cout outp 0 2f
Ccn clk_cn 0 10f
.tran 2p 8n
.control
* the comparison is over once clk_cn has risen (it rises only after outp has settled)
stop when v(clk_cn) > 0.4
run
set wr_singlescale
set wr_vecnames
wrdata cmp.txt v(xc.xpd.ra) v(xc.xpd.rb) v(outp) v(xc.done)
if dumpop > 0
  op
  wrdata op.txt all
end
echo "deck_done = 1"
.endc
.end
