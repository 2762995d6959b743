vref: tap ratios and settling from VDDQ switched on with a 100 ps edge
.csparam vddq_c = {vddq}
Vq vddq_src 0 pwl(0 0 1n 0 1.1n {vddq})
Rq vddq_src vddq 1
X1 r1 r2 r3 vddq 0 vref
* next stage: two slicer inputs on vref1, the comparator's reference input on vref2 (gate loads)
Cl1 r1 0 2f
Cl2 r2 0 1f
.tran 10p 60n
.control
run
meas tran v1 find v(r1) at=60n
meas tran v2 find v(r2) at=60n
meas tran v3 find v(r3) at=60n
let vtarget = 0.99*vddq_c/2
meas tran tset when v(r2)=vtarget rise=1
let vref_ratio1_err_pct = 100*(v1/(vddq_c/4) - 1)
let vref_ratio2_err_pct = 100*(v2/(vddq_c/2) - 1)
let vref_ratio3_err_pct = 100*(v3/(3*vddq_c/4) - 1)
let vref_settle_ns = (tset - 1.1e-9)*1e9
echo "vref_ratio1_err_pct = $&vref_ratio1_err_pct"
echo "vref_ratio2_err_pct = $&vref_ratio2_err_pct"
echo "vref_ratio3_err_pct = $&vref_ratio3_err_pct"
echo "vref_settle_ns = $&vref_settle_ns"
echo "deck_done = 1"
.endc
.end
