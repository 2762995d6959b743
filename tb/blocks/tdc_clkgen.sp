tdc_clkgen: act on the clock edge, stop on done, clk_cn after done, re-arm on clk falling, hold in reset
* clk: 3 ns period, 1.5 ns high, 33 ps 0-100 %, through 100 ohm. done stands in for the phase detector's: a
* 150 ps pulse 0.6 ns after each rising clk edge (in tdcmp, done falls once act has dropped and re-armed the
* phase detector). rstb falls at 5.5 ns: the third edge (6.1 ns) and its done must leave act and clk_cn low.
* act is loaded with the two rings' act gates (2 x 130 fins, about 10.5 fF) and the phase detector's reset gates
* (0.5 fF); clk_cn with the code counter's clock net (10 fF).
* Figures:
*   tdc_clkgen_act_on_ps  clk rising (50 %) to act rising (50 %)
*   tdc_clkgen_stop_ps    done rising to act falling (the rings stop); at most 1000 ps
*   tdc_clkgen_clkcn_ps   done rising to clk_cn rising
*   tdc_clkgen_rearm_ok   1 when clk_cn falls with clk, act rises on the next edge, and rstb low holds both low
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 100p 33p 33p 1.467n 3n)
Rck ck0 clk 100
Vd d0 0 pwl(0 0 700p 0 733p {vdd} 850p {vdd} 883p 0 3700p 0 3733p {vdd} 3850p {vdd} 3883p 0
+ 6700p 0 6733p {vdd} 6850p {vdd} 6883p 0)
Rd d0 done 100
Vr r0 0 pwl(0 {vdd} 5500p {vdd} 5533p 0)
Rr r0 rstb 100
Xcg clk done rstb act clk_cn vdd 0 tdc_clkgen
Cact act 0 11f
Ccn clk_cn 0 10f
.tran 2p 7.5n
.control
run
let half = vdd_c/2
meas tran tck1 when v(clk)=half rise=1
meas tran tac1 when v(act)=half rise=1
meas tran tdn1 when v(done)=half rise=1
meas tran taf1 when v(act)=half fall=1
meas tran tcn1 when v(clk_cn)=half rise=1
meas tran tck2 when v(clk)=half rise=2
meas tran tac2 when v(act)=half rise=2
meas tran tdn2 when v(done)=half rise=2
meas tran taf2 when v(act)=half fall=2
meas tran cn_low find v(clk_cn) at=2.9n
meas tran cn_hi find v(clk_cn) at=1.4n
meas tran act3 find v(act) at=6.5n
meas tran cn3 find v(clk_cn) at=7.2n
let s1 = taf1 - tdn1
let s2 = taf2 - tdn2
let tdc_clkgen_act_on_ps = 1e12*(tac1 - tck1)
let tdc_clkgen_stop_ps = 1e12*(s1*(s1 ge s2) + s2*(s2 gt s1))
let tdc_clkgen_clkcn_ps = 1e12*(tcn1 - tdn1)
let tdc_clkgen_rearm_ok = (cn_hi gt half)*(cn_low lt half)*(tac2 gt tck2)*(act3 lt half)*(cn3 lt half)
echo "tdc_clkgen_act_on_ps = $&tdc_clkgen_act_on_ps"
echo "tdc_clkgen_stop_ps = $&tdc_clkgen_stop_ps"
echo "tdc_clkgen_clkcn_ps = $&tdc_clkgen_clkcn_ps"
echo "tdc_clkgen_rearm_ok = $&tdc_clkgen_rearm_ok"
echo "deck_done = 1"
.endc
.end
