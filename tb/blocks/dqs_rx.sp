dqs_rx: gated against a write strobe and crosstalk on the lines, delay and duty-cycle distortion at 4 GHz
* The lines at the controller pads (each 200 fF of pad and ESD) through 20 ohm (DRAM driver 40 ohm in
* parallel with the 40 ohm ODT), as the receiver sees them after the channel. gate: 100 ohm, 20 ps.
*   0.1 to 0.95 ns: gate closed; the controller's own write strobe on the lines (3 cycles, 0.04 to
*                   0.21 V each line), which must not reach the demux (DR-8).
*   1.0 to 2.75 ns: idle (both lines at VSSQ through the ODT), dqs_t carrying 30 mV of crosstalk from
*                   a neighbour's 8 Gb/s pattern (20 ps edges), dqs_c quiet: 30 mV differential;
*                   gate closed until 1.9 ns, open from 1.9 to 2.8 ns.
*   2.8 ns: gate closed; 2.9 ns: static preamble (dqs_t 0, dqs_c 0.25 V); 3.2 ns: gate opens.
*   3.45 to 6.45 ns: the read strobe, 12 cycles at 4 GHz, 0.04 V to 0.21 V on each line (common mode
*                   0.125 V, 170 mV of single-ended swing left after the channel), 40 ps 20-80% edges.
* next stage: out drives the DQ bit's delay line (its first cell: about a 4+4-fin inverter, 2 fF of
* wire); outb gets the same load so that the two sides switch alike.
* dqs_rx_gated_toggles: VDD/2 crossings of out or outb while the gate is closed (0.05 to 1.9 ns less
*   the first 30 ps, 2.85 to 3.2 ns) and while it opens on the static preamble (3.2 to 3.55 ns).
* dqs_rx_open_toggles: the same count with the gate open on the idle lines and crosstalk (1.95 to
*   2.8 ns), for comparison.
* dqs_rx_delay_ps: mean of the rising and falling delays from the differential crossing to out at VDD/2,
*   over cycles 2 to 9; dqs_rx_dcd_ps: |falling - rising delay| of out (its high time against the
*   input's), the worse of out and outb.
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vt tsrc 0 pwl(0.0p 0.0m 66.7p 0.0m 133.3p 40.0m 191.7p 40.0m 258.3p 210.0m 316.7p 210.0m 383.3p 40.0m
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
Rt tsrc dqs_t 20
Ct dqs_t 0 {200f*cfac}
Vc csrc 0 pwl(0.0p 0.0m 66.7p 0.0m 133.3p 210.0m 191.7p 210.0m 258.3p 40.0m 316.7p 40.0m 383.3p 210.0m
+ 441.7p 210.0m 508.3p 40.0m 566.7p 40.0m 633.3p 210.0m 691.7p 210.0m 758.3p 40.0m 816.7p 40.0m 883.3p 210.0m
+ 916.7p 210.0m 983.3p 0.0m 2866.7p 0.0m 2933.3p 250.0m 3416.7p 250.0m 3483.3p 210.0m 3541.7p 210.0m
+ 3608.3p 40.0m 3666.7p 40.0m 3733.3p 210.0m 3791.7p 210.0m 3858.3p 40.0m 3916.7p 40.0m 3983.3p 210.0m
+ 4041.7p 210.0m 4108.3p 40.0m 4166.7p 40.0m 4233.3p 210.0m 4291.7p 210.0m 4358.3p 40.0m 4416.7p 40.0m
+ 4483.3p 210.0m 4541.7p 210.0m 4608.3p 40.0m 4666.7p 40.0m 4733.3p 210.0m 4791.7p 210.0m 4858.3p 40.0m
+ 4916.7p 40.0m 4983.3p 210.0m 5041.7p 210.0m 5108.3p 40.0m 5166.7p 40.0m 5233.3p 210.0m 5291.7p 210.0m
+ 5358.3p 40.0m 5416.7p 40.0m 5483.3p 210.0m 5541.7p 210.0m 5608.3p 40.0m 5666.7p 40.0m 5733.3p 210.0m
+ 5791.7p 210.0m 5858.3p 40.0m 5916.7p 40.0m 5983.3p 210.0m 6041.7p 210.0m 6108.3p 40.0m 6166.7p 40.0m
+ 6233.3p 210.0m 6291.7p 210.0m 6358.3p 40.0m 6416.7p 40.0m 6483.3p 210.0m)
Rc csrc dqs_c 20
Cc dqs_c 0 {200f*cfac}
Vg gsrc 0 pwl(0 0 1883.5p 0 1916.5p {vdd} 2783.5p {vdd} 2816.5p 0 3183.5p 0 3216.5p {vdd})
Rg gsrc gate 100
X1 dqs_t dqs_c gate out outb vdd 0 dqs_rx
* loads: a 4+4-fin inverter and 2 fF on each output
Nlop lo out vdd vdd pmos_lvt l=20n nfin=4
Nlon lo out 0 0 nmos_lvt l=20n nfin=4
Nlbp lb outb vdd vdd pmos_lvt l=20n nfin=4
Nlbn lb outb 0 0 nmos_lvt l=20n nfin=4
Clo out 0 2f
Clb outb 0 2f
Clol lo 0 1f
Clbl lb 0 1f
.tran 1p 6.5n
.control
run
let vh = vdd_c/2
let vd = v(dqs_t) - v(dqs_c)
* toggles: VDD/2 crossings of out and outb between successive time points, in a window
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
meas tran tir2 when vd=0 rise=1 td=4.0150e-09
meas tran tif2 when vd=0 fall=1 td=4.1400e-09
meas tran tor2 when v(out)=$&vh rise=1 td=$&tir2
meas tran tof2 when v(out)=$&vh fall=1 td=$&tif2
meas tran tobf2 when v(outb)=$&vh fall=1 td=$&tir2
meas tran tobr2 when v(outb)=$&vh rise=1 td=$&tif2
meas tran tir3 when vd=0 rise=1 td=4.2650e-09
meas tran tif3 when vd=0 fall=1 td=4.3900e-09
meas tran tor3 when v(out)=$&vh rise=1 td=$&tir3
meas tran tof3 when v(out)=$&vh fall=1 td=$&tif3
meas tran tobf3 when v(outb)=$&vh fall=1 td=$&tir3
meas tran tobr3 when v(outb)=$&vh rise=1 td=$&tif3
meas tran tir4 when vd=0 rise=1 td=4.5150e-09
meas tran tif4 when vd=0 fall=1 td=4.6400e-09
meas tran tor4 when v(out)=$&vh rise=1 td=$&tir4
meas tran tof4 when v(out)=$&vh fall=1 td=$&tif4
meas tran tobf4 when v(outb)=$&vh fall=1 td=$&tir4
meas tran tobr4 when v(outb)=$&vh rise=1 td=$&tif4
meas tran tir5 when vd=0 rise=1 td=4.7650e-09
meas tran tif5 when vd=0 fall=1 td=4.8900e-09
meas tran tor5 when v(out)=$&vh rise=1 td=$&tir5
meas tran tof5 when v(out)=$&vh fall=1 td=$&tif5
meas tran tobf5 when v(outb)=$&vh fall=1 td=$&tir5
meas tran tobr5 when v(outb)=$&vh rise=1 td=$&tif5
meas tran tir6 when vd=0 rise=1 td=5.0150e-09
meas tran tif6 when vd=0 fall=1 td=5.1400e-09
meas tran tor6 when v(out)=$&vh rise=1 td=$&tir6
meas tran tof6 when v(out)=$&vh fall=1 td=$&tif6
meas tran tobf6 when v(outb)=$&vh fall=1 td=$&tir6
meas tran tobr6 when v(outb)=$&vh rise=1 td=$&tif6
meas tran tir7 when vd=0 rise=1 td=5.2650e-09
meas tran tif7 when vd=0 fall=1 td=5.3900e-09
meas tran tor7 when v(out)=$&vh rise=1 td=$&tir7
meas tran tof7 when v(out)=$&vh fall=1 td=$&tif7
meas tran tobf7 when v(outb)=$&vh fall=1 td=$&tir7
meas tran tobr7 when v(outb)=$&vh rise=1 td=$&tif7
meas tran tir8 when vd=0 rise=1 td=5.5150e-09
meas tran tif8 when vd=0 fall=1 td=5.6400e-09
meas tran tor8 when v(out)=$&vh rise=1 td=$&tir8
meas tran tof8 when v(out)=$&vh fall=1 td=$&tif8
meas tran tobf8 when v(outb)=$&vh fall=1 td=$&tir8
meas tran tobr8 when v(outb)=$&vh rise=1 td=$&tif8
meas tran tir9 when vd=0 rise=1 td=5.7650e-09
meas tran tif9 when vd=0 fall=1 td=5.8900e-09
meas tran tor9 when v(out)=$&vh rise=1 td=$&tir9
meas tran tof9 when v(out)=$&vh fall=1 td=$&tif9
meas tran tobf9 when v(outb)=$&vh fall=1 td=$&tir9
meas tran tobr9 when v(outb)=$&vh rise=1 td=$&tif9
let dr = (tor2 - tir2 + tor3 - tir3 + tor4 - tir4 + tor5 - tir5 + tor6 - tir6 + tor7 - tir7 + tor8 - tir8 + tor9 - tir9)/8
let df = (tof2 - tif2 + tof3 - tif3 + tof4 - tif4 + tof5 - tif5 + tof6 - tif6 + tof7 - tif7 + tof8 - tif8 + tof9 - tif9)/8
let dbf = (tobf2 - tir2 + tobf3 - tir3 + tobf4 - tir4 + tobf5 - tir5 + tobf6 - tir6 + tobf7 - tir7 + tobf8 - tir8 + tobf9 - tir9)/8
let dbr = (tobr2 - tif2 + tobr3 - tif3 + tobr4 - tif4 + tobr5 - tif5 + tobr6 - tif6 + tobr7 - tif7 + tobr8 - tif8 + tobr9 - tif9)/8
let dqs_rx_delay_ps = 1e12*(dr + df)/2
let dcd_out = abs(df - dr)
let dcd_outb = abs(dbf - dbr)
let dcd = dcd_out
if dcd_outb gt dcd
  let dcd = dcd_outb
end
let dqs_rx_dcd_ps = 1e12*dcd
meas tran omax max v(out) from=4.0n to=6.2n
meas tran omin min v(out) from=4.0n to=6.2n
let dqs_rx_swing_pct = 100*(omax - omin)/vdd_c
echo "dqs_rx_gated_toggles = $&dqs_rx_gated_toggles"
echo "dqs_rx_open_toggles = $&dqs_rx_open_toggles"
echo "dqs_rx_delay_ps = $&dqs_rx_delay_ps"
echo "dqs_rx_dcd_ps = $&dqs_rx_dcd_ps"
echo "dqs_rx_swing_pct = $&dqs_rx_swing_pct"
echo "deck_done = 1"
.endc
.end
