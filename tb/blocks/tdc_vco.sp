tdc_vco: frequency at VDDQ/2, gain per mV and input filter time constant
* Two rings, as in the comparator: one at VDDQ/2, one 1 mV above, both started by one act edge and loaded by
* the phase detector (the real tdc_pd, re-armed by act as in tdcmp). The frequency is taken over the 2nd to
* 7th rising edges of out. The rings' inputs come from the pad's Thevenin (RZQ/2); act from the clock
* generator's last inverter is stood in for by a 33 ps edge through 100 ohm.
* Figures:
*   tdc_vco_ghz           frequency of the ring at VDDQ/2 (0.25 V at tt, 0.2375 V at ss, 0.2625 V at ff)
*   tdc_vco_gain_pct_mv   -(f(VDDQ/2 + 1 mV) / f(VDDQ/2) - 1) x 100: the frequency falls as the input rises
*   tdc_vco_filter_tau_ns input filter time constant, 1 / (2 pi f_3dB) of vc over vin with the ring stopped (.ac)
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
V1 in1s 0 dc {vddq/2} ac 1
R1 in1s in1 {rzq/2}
V2 in2s 0 {vddq/2 + 1m}
R2 in2s in2 {rzq/2}
Va act0 0 pwl(0 0 100p 0 133p {vdd})
Ra act0 act 100
Xv1 in1 act x vdd 0 tdc_vco
Xv2 in2 act y vdd 0 tdc_vco
Xpd x y act outp outn done vdd 0 tdc_pd
Cout outp 0 2f
Cdone done 0 1f
.tran 2p 6n
.control
run
let half = vdd_c/2
meas tran t1a when v(x)=half rise=2
meas tran t1b when v(x)=half rise=7
meas tran t2a when v(y)=half rise=2
meas tran t2b when v(y)=half rise=7
let f1 = 5/(t1b - t1a)
let f2 = 5/(t2b - t2a)
let tdc_vco_ghz = f1/1e9
let tdc_vco_gain_pct_mv = -100*(f2/f1 - 1)
echo "tdc_vco_ghz = $&tdc_vco_ghz"
echo "tdc_vco_gain_pct_mv = $&tdc_vco_gain_pct_mv"
ac dec 40 1meg 100g
meas ac f3db when vm(xv1.vc)=0.70711 fall=1
let tdc_vco_filter_tau_ns = 1e9/(2*pi*f3db)
echo "tdc_vco_filter_tau_ns = $&tdc_vco_filter_tau_ns"
echo "deck_done = 1"
.endc
.end
