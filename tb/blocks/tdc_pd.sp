tdc_pd: decision at a 2 ps lead either way, a 0.2 ps lead, done after outp (DR-1), re-arm
* x and y stand in for the two rings' outputs: two rising edges each (33 ps 0-100 %, through 100 ohm), the
* second pair 2 ps apart, so the phase detector's counters reach 2 with that lead. rstb stands in for act.
*   comparison 1 (rstb high 0.2..1.2 ns): y's second edge 2 ps ahead -> outp = 0
*   comparison 2 (1.35..2.4 ns):          x's second edge 2 ps ahead -> outp = 1 (outp rises)
*   comparison 3 (2.45..3.4 ns):          x 0.2 ps ahead: the mutex must still resolve and raise done
* done drives the real clock generator (idle: clk low); outp a flop input (2 fF).
* Figures:
*   tdc_pd_ok_2ps             1 when comparisons 1 and 2 decide by the 2 ps lead
*   tdc_pd_done_ps            later second edge (50 %) to done (50 %), worst of comparisons 1 and 2
*   tdc_pd_done_after_outp_ps done (50 %) after outp reached 90 % (comparison 2): done comes from the latched decision
*   tdc_pd_meta_done_ps       the same delay as tdc_pd_done_ps at the 0.2 ps lead (metastability resolved)
*   tdc_pd_rearm_ok           1 when done has fallen 0.3 ns after each rstb fall and outp has kept its value
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vx x0 0 pwl(0p 0 400p 0 433p {vdd} 550p {vdd} 583p 0 700p 0 733p {vdd} 850p {vdd} 883p 0
+ 1500p 0 1533p {vdd} 1650p {vdd} 1683p 0 1798p 0 1831p {vdd} 1948p {vdd} 1981p 0
+ 2600p 0 2633p {vdd} 2750p {vdd} 2783p 0 2900p 0 2933p {vdd} 3050p {vdd} 3083p 0)
Rx x0 x 100
Vy y0 0 pwl(0p 0 400p 0 433p {vdd} 550p {vdd} 583p 0 698p 0 731p {vdd} 848p {vdd} 881p 0
+ 1500p 0 1533p {vdd} 1650p {vdd} 1683p 0 1800p 0 1833p {vdd} 1950p {vdd} 1983p 0
+ 2600p 0 2633p {vdd} 2750p {vdd} 2783p 0 2900.2p 0 2933.2p {vdd} 3050.2p {vdd} 3083.2p 0)
Ry y0 y 100
Vr r0 0 pwl(0 0 200p 0 233p {vdd} 1200p {vdd} 1233p 0 1350p 0 1383p {vdd} 2400p {vdd} 2433p 0
+ 2450p 0 2483p {vdd} 3400p {vdd} 3433p 0)
Rr r0 rstb 100
Xpd x y rstb outp outn done vdd 0 tdc_pd
Cout outp 0 2f
* next stage: the clock generator, idle (clk low, rstb high)
Xcg 0 done vdd act clk_cn vdd 0 tdc_clkgen
Cact act 0 11f
.tran 1p 3.75n
.control
run
let half = vdd_c/2
meas tran te1 when v(x)=half rise=2
meas tran td1 when v(done)=half rise=1
meas tran te2 when v(y)=half rise=4
meas tran td2 when v(done)=half rise=2
meas tran te3 when v(y)=half rise=6
meas tran td3 when v(done)=half rise=3
meas tran o1 find v(outp) at=1.15n
meas tran o2 find v(outp) at=2.35n
meas tran o3 find v(outp) at=3.35n
meas tran op2 when v(outp)=0.9*vdd_c rise=1 from=1.35n
meas tran dn1 find v(done) at=1.5n
meas tran dn2 find v(done) at=2.7n
meas tran dn3 find v(done) at=3.7n
meas tran o1k find v(outp) at=1.5n
meas tran o2k find v(outp) at=2.7n
let p1 = td1 - te1
let p2 = td2 - te2
let tdc_pd_ok_2ps = (o1 lt half)*(o2 gt half)
let tdc_pd_done_ps = 1e12*(p1*(p1 ge p2) + p2*(p2 gt p1))
let tdc_pd_done_after_outp_ps = 1e12*(td2 - op2)
let tdc_pd_meta_done_ps = 1e12*(td3 - te3)
let tdc_pd_meta_outp = o3 gt half
let tdc_pd_rearm_ok = (dn1 lt half)*(dn2 lt half)*(dn3 lt half)*(o1k lt half)*(o2k gt half)
echo "tdc_pd_ok_2ps = $&tdc_pd_ok_2ps"
echo "tdc_pd_done_ps = $&tdc_pd_done_ps"
echo "tdc_pd_done_after_outp_ps = $&tdc_pd_done_after_outp_ps"
echo "tdc_pd_meta_done_ps = $&tdc_pd_meta_done_ps"
echo "tdc_pd_meta_outp = $&tdc_pd_meta_outp"
echo "tdc_pd_rearm_ok = $&tdc_pd_rearm_ok"
echo "deck_done = 1"
.endc
.end
