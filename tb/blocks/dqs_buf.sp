dqs_buf: the read strobe's spine of a half byte (spice/dqs_spine.sp), dqs_rx's output to the far tap
* A 4 GHz read burst from a static preamble: dqs_rx's output stage (4 fins, from a bench source through
* 100 ohm) drives the spine, whose taps at 40, 80 and 120 um each carry a delay line's
* first inverter (a dly_cell with its units off) and whose far tap (160 um) the victim's whole line at
* code 0. Eight edges of each direction; the figures take the fourth (steady) and the first (out of the
* preamble) at the crossings of VDD/2:
*   dqs_buf_delay_ps        dqs_rx's output to the far tap, mean of the fourth rising and falling edge
*   dqs_buf_dcd_ps          the far tap's rising less falling delay, fourth edges
*   dqs_buf_first_ps        the first rising edge's delay less the fourth's
*   dqs_buf_slew_ps         the far tap's 20-80% rise, fourth edge
*   dqs_buf_swing_pct       the far tap's swing over the last four cycles, % of VDD
*   dqs_buf_mid_swing_pct   the same at the repeater's input (80 um)
.include spice/dly_line.sp
.include spice/dqs_spine.sp
.include spice/wire.sp
.csparam vdd_c = {vdd}
Vdd vdd 0 {vdd}
Vpat src 0 pwl(0 {vdd} 383p {vdd} 416p 0 508p 0 541p {vdd} 633p {vdd} 666p 0 758p 0 791p {vdd} 883p {vdd}
+ 916p 0 1008p 0 1041p {vdd} 1133p {vdd} 1166p 0 1258p 0 1291p {vdd} 1383p {vdd} 1416p 0 1508p 0 1541p {vdd}
+ 1633p {vdd} 1666p 0 1758p 0 1791p {vdd} 1883p {vdd} 1916p 0 2008p 0 2041p {vdd} 2133p {vdd} 2166p 0
+ 2258p 0 2291p {vdd})
Rsrc src sg 100
* dqs_rx's output stage
Nrxn rx sg 0 0 nmos_lvt l=20n nfin=4
Nrxp rx sg vdd vdd pmos_lvt l=20n nfin=4
Cw_sg sg 0 {0.15f*wire_x}
Cw_rx rx 0 {0.15f*wire_x}
Xsp rx t1 t2 t3 t4 vdd 0 dqs_spine
Xt1 t1 0 vdd 0 vdd u1 vdd 0 dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xt2 t2 0 vdd 0 vdd u2 vdd 0 dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xt3 t3 0 vdd 0 vdd u3 vdd 0 dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xdl t4 0 0 0 0 0 0 out vdd 0 dly_line
Cw_out out 0 {0.15f*wire_x}
.tran 1p 2.6n 0 1p
.control
run
let vh = vdd_c/2
let v2 = 0.2*vdd_c
let v8 = 0.8*vdd_c
meas tran rx_r1 when v(rx)=$&vh rise=1
meas tran t4_r1 when v(t4)=$&vh rise=1
meas tran rx_r4 when v(rx)=$&vh rise=4
meas tran t4_r4 when v(t4)=$&vh rise=4
meas tran rx_f4 when v(rx)=$&vh fall=4
meas tran t4_f4 when v(t4)=$&vh fall=4
meas tran s20 when v(t4)=$&v2 rise=4
meas tran s80 when v(t4)=$&v8 rise=4
meas tran t4_max max v(t4) from=1.4n to=2.4n
meas tran t4_min min v(t4) from=1.4n to=2.4n
meas tran t2_max max v(t2) from=1.4n to=2.4n
meas tran t2_min min v(t2) from=1.4n to=2.4n
let d_r = t4_r4 - rx_r4
let d_f = t4_f4 - rx_f4
let dqs_buf_delay_ps = 1e12*(d_r + d_f)/2
let dqs_buf_dcd_ps = 1e12*(d_r - d_f)
let dqs_buf_first_ps = 1e12*((t4_r1 - rx_r1) - d_r)
let dqs_buf_slew_ps = 1e12*(s80 - s20)
let dqs_buf_swing_pct = 100*(t4_max - t4_min)/vdd_c
let dqs_buf_mid_swing_pct = 100*(t2_max - t2_min)/vdd_c
echo "dqs_buf_delay_ps = $&dqs_buf_delay_ps"
echo "dqs_buf_dcd_ps = $&dqs_buf_dcd_ps"
echo "dqs_buf_first_ps = $&dqs_buf_first_ps"
echo "dqs_buf_slew_ps = $&dqs_buf_slew_ps"
echo "dqs_buf_swing_pct = $&dqs_buf_swing_pct"
echo "dqs_buf_mid_swing_pct = $&dqs_buf_mid_swing_pct"
echo "deck_done = 1"
.endc
.end
