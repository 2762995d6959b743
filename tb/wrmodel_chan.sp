wrmodel_chan: the channel's impedance and transfer step responses for the write model (model/wr_chan.sv)
* Two copies of bench/chan3.sp at the corner (its pads' 200 fF spread by cfac), each far end loaded by the
* DRAM's 40 ohm termination to its ground (bench/dram.sp: its calibrated ODT, not spread by the corner), each
* near end open but for one bench current source (a step of 1 mA, 0 to 1 mA in 1 ps from t = 0):
*   copy A, the step into line 1 (an edge line): v(na1..na3) = Z11, Z21, Z31 and v(fa1..fa3) = T11, T21, T31
*   copy B, the step into line 2 (the middle line): v(nb1), v(nb2) = Z12, Z22 and v(fb1), v(fb2) = T12, T22
* (volts per mA: Zij the near end of line i, Tij the far end of line i, for a current into the near end of
* line j). The same sources at their DC value (1 mA, .op) give each response's final value. lofzq/wr_model.py
* turns both into the model's kernels.
* Each driver's pad strap is on the driver's side of its pad and goes with the driver (tb/wrmodel_drv.sp),
* so the responses start at the pads.
.include bench/chan3.sp
.csparam cfac_c = {cfac}
Ia 0 na1 dc 1m pwl(0 0 1p 1m)
Xa na1 na2 na3 fa1 fa2 fa3 0 0 chan3
Rfa1 fa1 0 40
Rfa2 fa2 0 40
Rfa3 fa3 0 40
Ib 0 nb2 dc 1m pwl(0 0 1p 1m)
Xb nb1 nb2 nb3 fb1 fb2 fb3 0 0 chan3
Rfb1 fb1 0 40
Rfb2 fb2 0 40
Rfb3 fb3 0 40
* the T lines' breakpoints: merge those closer than 5 fs (bench/chan3.sp)
.option minbreak=5e-15
.control
op
let dc_z11 = v(na1)
let dc_z21 = v(na2)
let dc_z31 = v(na3)
let dc_t11 = v(fa1)
let dc_t21 = v(fa2)
let dc_t31 = v(fa3)
let dc_z12 = v(nb1)
let dc_z22 = v(nb2)
let dc_t12 = v(fb1)
let dc_t22 = v(fb2)
echo "wrchan_dc_z11 = $&dc_z11"
echo "wrchan_dc_z21 = $&dc_z21"
echo "wrchan_dc_z31 = $&dc_z31"
echo "wrchan_dc_t11 = $&dc_t11"
echo "wrchan_dc_t21 = $&dc_t21"
echo "wrchan_dc_t31 = $&dc_t31"
echo "wrchan_dc_z12 = $&dc_z12"
echo "wrchan_dc_z22 = $&dc_z22"
echo "wrchan_dc_t12 = $&dc_t12"
echo "wrchan_dc_t22 = $&dc_t22"
echo "wrchan_cfac = $&cfac_c"
* steps of at most 0.5 ps: the model samples the responses every 6.25 ps and the pads' time constant is 8 ps
tran 0.1p 4n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata wrmodel_chan.txt v(na1) v(na2) v(na3) v(fa1) v(fa2) v(fa3) v(nb1) v(nb2) v(fb1) v(fb2)
echo "deck_done = 1"
.endc
.end
