slicer: clock-to-q at 10 mV, offset from a slow ramp both ways, kick onto the vref tap
* The DQ bit's two slicers sit on the vref block's VDDQ/4 tap (0.5 pF): X1 samples on ck rising (the
* slicer measured), X2 on the other DQS phase (ckn rising), as in the lane. The input is the read line
* at the controller pad: DRAM driver 40 ohm in parallel with the 40 ohm ODT (20 ohm Thevenin) and the
* pad's 200 fF, centred on VDDQ/4 by a DC source.
* Stimulus (4 GHz, rising edges of ck at 216.5 ps + k x 250 ps):
*   0 to 3 ns:   in = vref +10 mV / -10 mV on alternate cycles (the input changes at ck falling):
*                clock-to-q of q and qb both ways, swing held to the end of the period, kick
*   3 to 8 ns:   in ramps from vref -10 mV to +10 mV (1 mV per cycle): first q = 1
*   8 to 13 ns:  in ramps back to -10 mV: first q = 0; offset = mean of the two input levels, each
*                within 1 mV of the true threshold on opposite sides
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
X0 r1 r2 r3 vddq 0 vref
* read line: VDDQ/4 plus the test signal, 20 ohm Thevenin, pad and ESD 200 fF
Vcm incm 0 {vddq/4}
Vsig insrc incm pwl(0.0p 10m 329.0p 10m 354.0p -10m 579.0p -10m 604.0p 10m 829.0p 10m 854.0p -10m 1079.0p -10m
+ 1104.0p 10m 1329.0p 10m 1354.0p -10m 1579.0p -10m 1604.0p 10m 1829.0p 10m 1854.0p -10m 2079.0p -10m 2104.0p 10m
+ 2329.0p 10m 2354.0p -10m 2579.0p -10m 2604.0p 10m 2829.0p 10m 2854.0p -10m 3000.0p -10m 8000.0p 10m 13000.0p -10m)
Rin insrc in 20
Cpad in 0 {200f*cfac}
* the two DQS phases from the delay line: 4 GHz, 20 ps 20-80% (33 ps full), 100 ohm
Vck cksrc 0 pulse(0 {vdd} 200p 33p 33p 92p 250p)
Rck cksrc ck 100
Vckn cknsrc 0 pulse({vdd} 0 200p 33p 33p 92p 250p)
Rckn cknsrc ckn 100
X1 in r1 ck q qb vdd 0 slicer
* X2 is there for its kick onto the shared tap; its outputs are left open
X2 in r1 ckn q2 qb2 vdd 0 slicer
* next stage: the demux's first flop (falling edge of the slicer's clock) on q; the same flop on qb
* keeps the latch's two loads equal
XL1 q lq lqn ckn ck vdd 0 demux_dff
XL2 qb lqb lqbn ckn ck vdd 0 demux_dff
* 2 ps print step: ngspice's step control resolves the edges (checked against 0.5 ps at tt on a first
* form of this deck without the flop loads: clock-to-q within 0.1 ps, offset within 0.02 mV)
.tran 2p 13.2n
.control
run
let vh = vdd_c/2
* clock-to-q: cycle 4 (in = +10 mV: q rises, qb falls) and cycle 5 (q falls, qb rises)
let td4 = 216.5e-12 + 4*250e-12 - 50e-12
let td5 = td4 + 250e-12
let td6 = td5 + 250e-12
meas tran tck4 when v(ck)=$&vh rise=1 td=$&td4
meas tran tck5 when v(ck)=$&vh rise=1 td=$&td5
meas tran tck6 when v(ck)=$&vh rise=1 td=$&td6
meas tran tq4 when v(q)=$&vh rise=1 td=$&tck4
meas tran tqb4 when v(qb)=$&vh fall=1 td=$&tck4
meas tran tq5 when v(q)=$&vh fall=1 td=$&tck5
meas tran tqb5 when v(qb)=$&vh rise=1 td=$&tck5
let cq_r = tq4 - tck4
let cq_f = tq5 - tck5
let cqb_f = tqb4 - tck4
let cqb_r = tqb5 - tck5
let cq_worst = cq_r
if cq_f gt cq_worst
  let cq_worst = cq_f
end
if cqb_f gt cq_worst
  let cq_worst = cqb_f
end
if cqb_r gt cq_worst
  let cq_worst = cqb_r
end
let slicer_clk_q_ps = cq_worst*1e12
* q at the end of its period (just before the next sampling edge): held high, then held low
let th = tck5 - 5e-12
let tl = tck6 - 5e-12
meas tran qhi find v(q) at=$&th
meas tran qlo find v(q) at=$&tl
let slicer_q_swing_pct = 100*(qhi - qlo)/vdd_c
* kick: the vref tap's largest departure from its rest value while both slicers clock (0.2 to 3 ns)
meas tran vr0 find v(r1) at=150p
meas tran vrmax max v(r1) from=200p to=3n
meas tran vrmin min v(r1) from=200p to=3n
let kup = vrmax - vr0
let kdn = vr0 - vrmin
let kick = kup
if kdn gt kick
  let kick = kdn
end
let slicer_kick_mv = kick*1000
* offset: the input (against the vref tap) at the sampling edge of the first 1 on the up ramp and of
* the first 0 on the down ramp; the sampling edge is one clock-to-q before q's crossing
meas tran tup when v(q)=$&vh rise=1 td=3.1n
meas tran tdn when v(q)=$&vh fall=1 td=8.1n
let tsu = tup - cq_r
let tsd = tdn - cq_f
meas tran vin_up find v(in) at=$&tsu
meas tran vr_up find v(r1) at=$&tsu
meas tran vin_dn find v(in) at=$&tsd
meas tran vr_dn find v(r1) at=$&tsd
let dv_up = vin_up - vr_up
let dv_dn = vin_dn - vr_dn
let slicer_offset_mv = 1000*(dv_up + dv_dn)/2
let slicer_hyst_mv = 1000*(dv_up - dv_dn)
echo "slicer_offset_mv = $&slicer_offset_mv"
echo "slicer_hyst_mv = $&slicer_hyst_mv"
echo "slicer_clk_q_ps = $&slicer_clk_q_ps"
echo "slicer_q_swing_pct = $&slicer_q_swing_pct"
echo "slicer_kick_mv = $&slicer_kick_mv"
echo "deck_done = 1"
.endc
.end
