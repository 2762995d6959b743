tdcmp: decision time and order at +-1 mV, chop at +-2 mV, stop, power and input settling at VDDQ/2
* Six comparisons on a 4.5 ns clock (the product's 50 MHz clock is high 10 ns; a comparison needs under 1.5 ns
* at every corner): +1, -1, +2, -2 mV with chop = 0, then +2, -2 mV with chop = 1. The input moves 1.45 ns
* after each rising edge, after the decision, and has 3 ns (about 3 time constants) before the next: what is
* left of a step of 2 to 4 mV is under 0.4 mV, always toward the previous input, so each decision still
* sees at least 0.8 mV of the right sign.
* vinp is VDDQ/2 + the step behind the ZQ pad's Thevenin (RZQ/2) and 200 fF of pad; vinn is the vref block's
* VDDQ/2 tap. outp drives a flop input (2 fF), clk_cn the code counter's clock net (10 fF).
* Figures:
*   tdcmp_decide_ns_1mv       clk rising (50 %) to clk_cn rising (50 %), worst of +1 and -1 mV
*   tdcmp_ok_1mv              1 when outp is right at +1 and -1 mV
*   tdcmp_clkcn_after_outp_ps clk_cn (50 %) after outp has settled (90 % of its swing), worst of a rising and a falling outp
*   tdcmp_stop_ps             done rising to act falling (the rings stop), worst of +-1 mV
*   tdcmp_chop_ok             1 when chop = 1 inverts the decisions of chop = 0 at +2 and -2 mV
*   tdcmp_power_mw            average VDD power over a 20 ns ZQ step: the first comparison's 4.5 ns cycle plus
*                             15.5 ns at the idle power measured after it
*   tdcmp_run_power_mw        average VDD power while act is high (the rings run), first comparison
*   tdcmp_idle_power_uw       VDD power with the rings stopped (leakage)
.include spice/tdcmp.sp
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Xref vref1 vinn vref3 vddq 0 vref
* input steps (mV, 20 ps edges) at 1.5, 6, 10.5, 15 and 19.5 ns
Vstep st 0 pwl(0 1 1.5n 1 1.52n -1 6n -1 6.02n 2 10.5n 2 10.52n -2 15n -2 15.02n 2 19.5n 2 19.52n -2)
Bpad padsrc 0 v = {vddq/2} + 1m*v(st)
Rpad padsrc vinp {rzq/2}
Cpad vinp 0 {200f*cfac}
* ZQ step clock: 4.5 ns period, 2.25 ns high, 33 ps 0-100 % (20 ps 20-80 %), through 100 ohm
Vck ck0 0 pulse(0 {vdd} 50p 33p 33p 2.217n 4.5n)
Rck ck0 clk 100
Vrst rst0 0 {vdd}
Rrst rst0 rstb 100
* chop rises at 15 ns, with the input step before the fifth comparison
Vch ch0 0 pwl(0 0 15n 0 15.033n {vdd})
Rch ch0 chop 100
Xc vinp vinn chop clk rstb outp clk_cn vdd 0 tdcmp
Cout outp 0 2f
Ccn clk_cn 0 10f
.nodeset v(outp)=0
.tran 2p 24n
.control
run
let half = vdd_c/2
* ---- comparisons 1 and 2: +1 and -1 mV ----
meas tran tck1 when v(clk)=half rise=1
meas tran tcn1 when v(clk_cn)=half rise=1
meas tran tck2 when v(clk)=half rise=2
meas tran tcn2 when v(clk_cn)=half rise=2
meas tran out1 find v(outp) at=2.2n
meas tran out2 find v(outp) at=6.7n
meas tran tdn1 when v(xc.done)=half rise=1
meas tran tac1 when v(xc.act)=half fall=1
meas tran tdn2 when v(xc.done)=half rise=2
meas tran tac2 when v(xc.act)=half fall=2
meas tran tar1 when v(xc.act)=half rise=1
* ---- outp edges: falls in comparison 2, rises in comparison 3 ----
meas tran top2 when v(outp)=0.1*vdd_c fall=1 from=4.5n
meas tran tck3 when v(clk)=half rise=3
meas tran tcn3 when v(clk_cn)=half rise=3
meas tran top3 when v(outp)=0.9*vdd_c rise=1 from=9n
meas tran out3 find v(outp) at=11.2n
meas tran out4 find v(outp) at=15.7n
meas tran out5 find v(outp) at=20.2n
meas tran out6 find v(outp) at=23.9n
* ---- energy: first cycle (0 to 4.5 ns) and idle power (3 to 4.4 ns, rings stopped, clk low) ----
meas tran q1 integ i(vdd) from=0 to=4.5n
meas tran qidle integ i(vdd) from=3n to=4.4n
meas tran qrun integ i(vdd) from=tar1 to=tac1
let d1 = tcn1 - tck1
let d2 = tcn2 - tck2
let tdcmp_decide_ns_1mv = 1e9*(d1*(d1 ge d2) + d2*(d2 gt d1))
let tdcmp_ok_1mv = (out1 gt half)*(out2 lt half)
let a2 = tcn2 - top2
let a3 = tcn3 - top3
let tdcmp_clkcn_after_outp_ps = 1e12*(a2*(a2 le a3) + a3*(a3 lt a2))
let s1 = tac1 - tdn1
let s2 = tac2 - tdn2
let tdcmp_stop_ps = 1e12*(s1*(s1 ge s2) + s2*(s2 gt s1))
let tdcmp_chop_ok = (out3 gt half)*(out4 lt half)*(out5 lt half)*(out6 gt half)
let pidle = -vdd_c*qidle/1.4e-9
let tdcmp_power_mw = 1e3*(-vdd_c*q1 + pidle*15.5e-9)/20e-9
let tdcmp_run_power_mw = 1e3*(-vdd_c*qrun)/(tac1 - tar1)
let tdcmp_idle_power_uw = 1e6*pidle
echo "tdcmp_decide_ns_1mv = $&tdcmp_decide_ns_1mv"
echo "tdcmp_ok_1mv = $&tdcmp_ok_1mv"
echo "tdcmp_clkcn_after_outp_ps = $&tdcmp_clkcn_after_outp_ps"
echo "tdcmp_stop_ps = $&tdcmp_stop_ps"
echo "tdcmp_chop_ok = $&tdcmp_chop_ok"
echo "tdcmp_power_mw = $&tdcmp_power_mw"
echo "tdcmp_run_power_mw = $&tdcmp_run_power_mw"
echo "tdcmp_idle_power_uw = $&tdcmp_idle_power_uw"
echo "deck_done = 1"
.endc
.end
