dqs_rx: the read strobe through the channel onto the ODT, ideal strobes of 150 and 300 mV, and the gate
* Four receivers in one run, each with a 4+4-fin inverter and 2 fF on out and on outb (the delay line's
* first cell and its wire).
*   Xg:   the gate's checks. The pads through 20 ohm with 200 fF each (DRAM driver and ODT as a
*         Thevenin pair). 0.1 to 0.95 ns, gate closed: the controller's own write strobe on the lines
*         (0.04 to 0.21 V a line). 1.0 to 2.75 ns: idle lines with 30 mV of crosstalk from a neighbour's
*         8 Gb/s pattern on dqs_t, gate closed until 1.9 ns and open from 1.9 to 2.8 ns. 2.9 ns: static
*         preamble (dqs_c at 0.25 V), gate opens at 3.2 ns. From 3.45 ns: 12 cycles at 4 GHz.
*   X150, X300: an ideal pair through the same 20 ohm and 200 fF, common mode VDDQ/4, 150 and 300 mV of
*         differential peak (each line swings half of it either side), 40 ps 20-80%; static preamble
*         from the start, gate opened at 0.3 ns, 16 cycles at 4 GHz from 0.6 ns.
*   Xch:  the strobe as the lane receives it. The bench DRAM's 40 ohm sources (0 / VDDQ, 25 ps 20-80%)
*         idle at 0 V (its ODT) until 0.3 ns, then 4 UI of static preamble (dqs_c high), 4 UI of
*         toggling preamble, 16 UI of burst and 8 UI of toggling postamble from 0.8 ns (28 edges,
*         dqs_t rising first), 4 UI of static postamble, then both at 0 V. Through chan3 (lines 1 and 2,
*         line 3 quiet on 40 ohm at both ends) onto the controller's pads, each on a drv's ODT (in and
*         oe low, odt high) at the pull-down code nearest 240 ohm a leg at this corner. The gate opens
*         2 UI into the static preamble as it arrives at the pads (0.807 ns, chan3 taken as 257 ps) and
*         closes 2 UI into the static postamble (4.807 ns).
* The ODT code comes from a sweep of one drv_leg's pull-down side at VDDQ/2 (as tb/blocks/drv_leg.sp)
* ahead of the transient, rounded as tb/lane.py rounds it.
* Figures of the deck:
*   dqs_rx_gated_toggles  VDD/2 crossings of Xg's out or outb while its gate is closed (0.08 to 1.9 ns,
*                         2.85 to 3.2 ns) and while it opens on the static preamble (3.2 to 3.55 ns)
*   dqs_rx_open_toggles   the same with the gate open on the idle lines and crosstalk (1.95 to 2.8 ns),
*                         for comparison
*   dqs_rx_swing_pct      Xg's out, peak to peak over the strobe, in % of VDD
*   dqs_rx_odt_code       the ODT's pull-down code
* The companion dqs_rx.py measures the rest from dqs_rx.txt.
.include spice/drv.sp
.include bench/chan3.sp
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}
.param cm = {vddq/4}
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* next stage
.subckt rx_load a vdd
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a 0 0 nmos_lvt l=20n nfin=4
Ca a 0 2f
Cy y 0 1f
.ends rx_load

* gate checks
Vgt xtsrc 0 pwl(0.0p 0.0m 66.7p 0.0m 133.3p 40.0m 191.7p 40.0m 258.3p 210.0m 316.7p 210.0m 383.3p 40.0m
+ 441.7p 40.0m 508.3p 210.0m 566.7p 210.0m 633.3p 40.0m 691.7p 40.0m 758.3p 210.0m 816.7p 210.0m 883.3p 40.0m
+ 916.7p 40.0m 983.3p 0.0m 1033.3p 0.0m 1066.7p 30.0m 1158.3p 30.0m 1191.7p 0.0m 1283.3p 0.0m 1316.7p 30.0m
+ 1533.3p 30.0m 1566.7p 0.0m 1783.3p 0.0m 1816.7p 30.0m 1908.3p 30.0m 1941.7p 0.0m 2033.3p 0.0m 2066.7p 30.0m
+ 2408.3p 30.0m 2441.7p 0.0m 2658.3p 0.0m 2691.7p 30.0m 2733.3p 30.0m 2766.7p 0.0m 3416.7p 0.0m 3483.3p 40.0m
+ 3541.7p 40.0m 3608.3p 210.0m 3666.7p 210.0m 3733.3p 40.0m 3791.7p 40.0m 3858.3p 210.0m 3916.7p 210.0m
+ 3983.3p 40.0m 4041.7p 40.0m 4108.3p 210.0m 4166.7p 210.0m 4233.3p 40.0m 4291.7p 40.0m 4358.3p 210.0m
+ 4416.7p 210.0m 4483.3p 40.0m 4541.7p 40.0m 4608.3p 210.0m 4666.7p 210.0m 4733.3p 40.0m 4791.7p 40.0m
+ 4858.3p 210.0m 4916.7p 210.0m 4983.3p 40.0m 5041.7p 40.0m 5108.3p 210.0m 5166.7p 210.0m 5233.3p 40.0m
+ 5291.7p 40.0m 5358.3p 210.0m 5416.7p 210.0m 5483.3p 40.0m 5541.7p 40.0m 5608.3p 210.0m 5666.7p 210.0m
+ 5733.3p 40.0m 5791.7p 40.0m 5858.3p 210.0m 5916.7p 210.0m 5983.3p 40.0m 6041.7p 40.0m 6108.3p 210.0m
+ 6166.7p 210.0m 6233.3p 40.0m 6291.7p 40.0m 6358.3p 210.0m 6416.7p 210.0m 6483.3p 40.0m)
Rgt xtsrc xt 20
Cgt xt 0 {200f*cfac}
Vgc xcsrc 0 pwl(0.0p 0.0m 66.7p 0.0m 133.3p 210.0m 191.7p 210.0m 258.3p 40.0m 316.7p 40.0m 383.3p 210.0m
+ 441.7p 210.0m 508.3p 40.0m 566.7p 40.0m 633.3p 210.0m 691.7p 210.0m 758.3p 40.0m 816.7p 40.0m 883.3p 210.0m
+ 916.7p 210.0m 983.3p 0.0m 2866.7p 0.0m 2933.3p 250.0m 3416.7p 250.0m 3483.3p 210.0m 3541.7p 210.0m
+ 3608.3p 40.0m 3666.7p 40.0m 3733.3p 210.0m 3791.7p 210.0m 3858.3p 40.0m 3916.7p 40.0m 3983.3p 210.0m
+ 4041.7p 210.0m 4108.3p 40.0m 4166.7p 40.0m 4233.3p 210.0m 4291.7p 210.0m 4358.3p 40.0m 4416.7p 40.0m
+ 4483.3p 210.0m 4541.7p 210.0m 4608.3p 40.0m 4666.7p 40.0m 4733.3p 210.0m 4791.7p 210.0m 4858.3p 40.0m
+ 4916.7p 40.0m 4983.3p 210.0m 5041.7p 210.0m 5108.3p 40.0m 5166.7p 40.0m 5233.3p 210.0m 5291.7p 210.0m
+ 5358.3p 40.0m 5416.7p 40.0m 5483.3p 210.0m 5541.7p 210.0m 5608.3p 40.0m 5666.7p 40.0m 5733.3p 210.0m
+ 5791.7p 210.0m 5858.3p 40.0m 5916.7p 40.0m 5983.3p 210.0m 6041.7p 210.0m 6108.3p 40.0m 6166.7p 40.0m
+ 6233.3p 210.0m 6291.7p 210.0m 6358.3p 40.0m 6416.7p 40.0m 6483.3p 210.0m)
Rgc xcsrc xc 20
Cgc xc 0 {200f*cfac}
Vgg xgsrc 0 pwl(0 0 1883.5p 0 1916.5p {vdd} 2783.5p {vdd} 2816.5p 0 3183.5p 0 3216.5p {vdd})
Rgg xgsrc xg 100
Xg xt xc xg out outb vdd 0 dqs_rx
Xlg out vdd rx_load
Xlgb outb vdd rx_load

* ideal strobes, 150 and 300 mV
Vit1 it1s 0 pulse({cm-0.075} {cm+0.075} {600p-33.3p} 66.7p 66.7p 58.3p 250p 16)
Vic1 ic1s 0 pulse({cm+0.075} {cm-0.075} {600p-33.3p} 66.7p 66.7p 58.3p 250p 16)
Vit2 it2s 0 pulse({cm-0.15} {cm+0.15} {600p-33.3p} 66.7p 66.7p 58.3p 250p 16)
Vic2 ic2s 0 pulse({cm+0.15} {cm-0.15} {600p-33.3p} 66.7p 66.7p 58.3p 250p 16)
Rit1 it1s it1 20
Ric1 ic1s ic1 20
Rit2 it2s it2 20
Ric2 ic2s ic2 20
Cit1 it1 0 {200f*cfac}
Cic1 ic1 0 {200f*cfac}
Cit2 it2 0 {200f*cfac}
Cic2 ic2 0 {200f*cfac}
Vgi gisrc 0 pwl(0 0 283.3p 0 316.7p {vdd})
Rgi gisrc gi 100
X150 it1 ic1 gi o150 ob150 vdd 0 dqs_rx
X300 it2 ic2 gi o300 ob300 vdd 0 dqs_rx
Xl150 o150 vdd rx_load
Xl150b ob150 vdd rx_load
Xl300 o300 vdd rx_load
Xl300b ob300 vdd rx_load

* DRAM read strobe: dqs_c is its static level less the toggling dqs_t
Vst st 0 pulse(0 {vddq} {800p-20.8p} 41.7p 41.7p 83.3p 250p 14)
Vsc0 sc0 0 pwl(0 0 279.2p 0 320.8p {vddq} 4779.2p {vddq} 4820.8p 0)
Vsc sc sc0 pulse(0 {-vddq} {800p-20.8p} 41.7p 41.7p 83.3p 250p 14)
Rst st ft 40
Rsc sc fc 40
Xchs rt rc q3n ft fc q3f 0 0 chan3
Rq3n q3n 0 40
Rq3f q3f 0 40

* ODT at the code
Vcode code 0 0
Bc0 b0 0 V = {vdd}*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.005))
Bc1 b1 0 V = {vdd}*(floor(v(code)/2+0.005) - 2*floor(v(code)/4+0.0025))
Bc2 b2 0 V = {vdd}*(floor(v(code)/4+0.0025) - 2*floor(v(code)/8+0.00125))
Bc3 b3 0 V = {vdd}*(floor(v(code)/8+0.00125) - 2*floor(v(code)/16+0.000625))
Bc4 b4 0 V = {vdd}*(floor(v(code)/16+0.000625) - 2*floor(v(code)/32+0.0003125))
Bc5 b5 0 V = {vdd}*(floor(v(code)/32+0.0003125) - 2*floor(v(code)/64+0.00015625))
Vdl vddl 0 {vdd}
Vql vddql 0 {vddq}
XD 0 0 0 0 0 0 0 b0 b1 b2 b3 b4 b5 vddl padd vddql 0 drv_leg
Vpd padd 0 {vddq/2}
Xot 0 0 vdd 0 0 0 0 0 0 b0 b1 b2 b3 b4 b5 rt vdd 0 vddq 0 drv
Xoc 0 0 vdd 0 0 0 0 0 0 b0 b1 b2 b3 b4 b5 rc vdd 0 vddq 0 drv

* the read gate, 100 ohm, 20 ps
Vgch gchsrc 0 pwl(0 0 790.3p 0 823.7p {vdd} 4790.3p {vdd} 4823.7p 0)
Rgch gchsrc gch 100
Xch rt rc gch och obch vdd 0 dqs_rx
Xlch och vdd rx_load
Xlchb obch vdd rx_load

* breakpoints of the channel's T lines can fall closer together than a time step can resolve
.option minbreak=5e-15
.control
* ODT code, the rest of the deck unpowered
alter vdd dc=0
alter vq dc=0
dc vcode 0 63 1
let gd = -i(vpd)/(vddq_c/2)
let gthr = 1/240
meas dc code240 when gd=gthr
let odt = floor(code240 + 0.5)
set odt_code = "$&odt"
alter vcode dc = $odt_code
alter vdd dc = $&vdd_c
alter vq dc = $&vddq_c
tran 1p 6.5n
let vh = vdd_c/2
* gate checks: VDD/2 crossings of out and outb between successive time points, in a window
let so = v(out) gt vh
let sb = v(outb) gt vh
let n = length(so)
let n1 = n - 1
let n2 = n - 2
let tt = time[1,$&n1]
let edge = abs(so[1,$&n1] - so[0,$&n2]) + abs(sb[1,$&n1] - sb[0,$&n2])
let wclosed = ((tt gt 0.08e-9) * (tt lt 1.9e-9)) + ((tt gt 2.85e-9) * (tt lt 3.55e-9))
let wopen = (tt gt 1.95e-9) * (tt lt 2.8e-9)
let dqs_rx_gated_toggles = mean(edge * wclosed) * length(edge)
let dqs_rx_open_toggles = mean(edge * wopen) * length(edge)
meas tran omax max v(out) from=4.0n to=6.2n
meas tran omin min v(out) from=4.0n to=6.2n
let dqs_rx_swing_pct = 100*(omax - omin)/vdd_c
set wr_singlescale
set wr_vecnames
let d150 = v(it1) - v(ic1)
let d300 = v(it2) - v(ic2)
let dch = v(rt) - v(rc)
wrdata dqs_rx.txt d150 v(o150) v(ob150) d300 v(o300) v(ob300) dch v(och) v(obch)
echo "dqs_rx_gated_toggles = $&dqs_rx_gated_toggles"
echo "dqs_rx_open_toggles = $&dqs_rx_open_toggles"
echo "dqs_rx_swing_pct = $&dqs_rx_swing_pct"
echo "dqs_rx_odt_code = $odt_code"
echo "dqs_rx_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
