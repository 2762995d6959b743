drv_leg: one 240 ohm leg, conductance per code at VDDQ/2 on each side, span and the code that gives 240 ohm
* The code is swept by a bench voltage v(code) = 0..63; bench gate drivers (B-sources, static, as the
* ZQ replicas hold the gates) put VDD or VSS on each segment's gate from the code's bits.
* Leg U: pull-up segments at the code, base on, pull-down off; pad held at VDDQ/2: G = I / (VDDQ - VDDQ/2).
* Leg D: pull-down segments at the code, base on, pull-up off; pad held at VDDQ/2: G = I / (VDDQ/2).
.include spice/drv_leg.sp
.csparam vddq_c = {vddq}
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Vcode code 0 0
* bit k of the code at VDD or 0 (bench-only gate drivers)
Bc0 b0 0 V = {vdd}*(floor(v(code)+0.01) - 2*floor(v(code)/2+0.005))
Bc1 b1 0 V = {vdd}*(floor(v(code)/2+0.005) - 2*floor(v(code)/4+0.0025))
Bc2 b2 0 V = {vdd}*(floor(v(code)/4+0.0025) - 2*floor(v(code)/8+0.00125))
Bc3 b3 0 V = {vdd}*(floor(v(code)/8+0.00125) - 2*floor(v(code)/16+0.000625))
Bc4 b4 0 V = {vdd}*(floor(v(code)/16+0.000625) - 2*floor(v(code)/32+0.0003125))
Bc5 b5 0 V = {vdd}*(floor(v(code)/32+0.0003125) - 2*floor(v(code)/64+0.00015625))
* leg U: pull-up on at the code
XU b0 b1 b2 b3 b4 b5 vdd 0 0 0 0 0 0 0 padu vddq 0 drv_leg
Vpu padu 0 {vddq/2}
* leg D: pull-down on at the code
XD 0 0 0 0 0 0 0 b0 b1 b2 b3 b4 b5 vdd padd vddq 0 drv_leg
Vpd padd 0 {vddq/2}
.control
dc vcode 0 63 1
* pad currents: into the source from leg U, out of it into leg D
let gu = i(vpu)/(vddq_c/2)
let gd = -i(vpd)/(vddq_c/2)
let leg_pu_g0_ms = 1000*gu[0]
let leg_pu_g63_ms = 1000*gu[63]
let leg_pd_g0_ms = 1000*gd[0]
let leg_pd_g63_ms = 1000*gd[63]
let leg_pu_span = gu[63]/gu[0]
let leg_pd_span = gd[63]/gd[0]
* G relative to what this corner needs (1/240 ohm): at most 0.9 at code 0 and at least 1.1 at code 63
let leg_pu_g0_need = 240*gu[0]
let leg_pu_g63_need = 240*gu[63]
let leg_pd_g0_need = 240*gd[0]
let leg_pd_g63_need = 240*gd[63]
* largest deviation of one code step from the mean step (DNL), in LSB; a negative step would show as > 1
let su = gu[1,63] - gu[0,62]
let sd = gd[1,63] - gd[0,62]
let mu = (gu[63] - gu[0])/63
let md = (gd[63] - gd[0])/63
let leg_pu_dnl_lsb = vecmax(abs(su/mu - 1))
let leg_pd_dnl_lsb = vecmax(abs(sd/md - 1))
* the fractional code that gives 240 ohm at this corner (a code outside 0..63 fails the measure)
let gthr = 1/240
meas dc leg_pu_code240 when gu=gthr
meas dc leg_pd_code240 when gd=gthr
echo "leg_pu_g0_ms = $&leg_pu_g0_ms"
echo "leg_pu_g63_ms = $&leg_pu_g63_ms"
echo "leg_pd_g0_ms = $&leg_pd_g0_ms"
echo "leg_pd_g63_ms = $&leg_pd_g63_ms"
echo "leg_pu_span = $&leg_pu_span"
echo "leg_pd_span = $&leg_pd_span"
echo "leg_pu_g0_need = $&leg_pu_g0_need"
echo "leg_pu_g63_need = $&leg_pu_g63_need"
echo "leg_pd_g0_need = $&leg_pd_g0_need"
echo "leg_pd_g63_need = $&leg_pd_g63_need"
echo "leg_pu_dnl_lsb = $&leg_pu_dnl_lsb"
echo "leg_pd_dnl_lsb = $&leg_pd_dnl_lsb"
echo "leg_pu_code240 = $&leg_pu_code240"
echo "leg_pd_code240 = $&leg_pd_code240"
* tables for the model, in the run's folder: G per code on each side, and the I-V of the pad at code 24
* (current out of the leg into the pad: positive where the pull-up sources, negative where the pull-down sinks)
set wr_singlescale
set wr_vecnames
wrdata drv_leg_g.txt gu gd
alter vcode dc=24
dc vpu 0 $&vddq_c 0.005
let i_pu = i(vpu)
wrdata drv_leg_iv_pu.txt i_pu
dc vpd 0 $&vddq_c 0.005
let i_pd = i(vpd)
wrdata drv_leg_iv_pd.txt i_pd
echo "deck_done = 1"
.endc
.end
