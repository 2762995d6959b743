zqmodel_drv: the 40 ohm driver (predrv + six legs) at the codes that the ZQ loop found: pull-up and pull-down impedance at VDDQ/2 at the bump
* As tb/blocks/drv.sp, with the codes as parameters pu and pd (0..63, given by tb/zqmodel.py; the deck has no
* default, so a run without them fails): each code bit is
* a static level at VDD or 0 on the driver's code inputs (pc0..pc5 pull-up, dc0..dc5 pull-down). The bump,
* behind the pad strap and its via arrays (spice/pad_strap.sp), is held at VDDQ/2 while the driver pulls up
* (oe = 1, in = 1) and pulls down (oe = 1, in = 0); each impedance is read at the end of its 400 ps window,
* when the gates have settled.
*   PU: R = (VDDQ - VDDQ/2) / I     PD: R = (VDDQ/2) / I
* The same at the driver's output, on the side of the strap that the ZQ loop calibrates, goes to the log
* only (drv_out_r_pu_ohm, drv_out_r_pd_ohm).
.include spice/drv.sp
.include spice/wire.sp
.include spice/pad_strap.sp
.csparam vddq_c = {vddq}
.param tr = 33p
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Voe oes 0 pwl(0 0 {0.6n} 0 {0.6n+tr} {vdd})
Roe oes oe 100
Vin ins 0 pwl(0 0 {0.6n} 0 {0.6n+tr} {vdd} {1.0n} {vdd} {1.0n+tr} 0)
Rin ins in 100
Vodt odt 0 0
* code bits: bit k of c is floor(c / 2^k) - 2 floor(c / 2^(k+1))
Vpc0 pc0 0 {vdd*(floor(pu+0.5) - 2*floor(pu/2+0.25))}
Vpc1 pc1 0 {vdd*(floor(pu/2+0.25) - 2*floor(pu/4+0.125))}
Vpc2 pc2 0 {vdd*(floor(pu/4+0.125) - 2*floor(pu/8+0.0625))}
Vpc3 pc3 0 {vdd*(floor(pu/8+0.0625) - 2*floor(pu/16+0.03125))}
Vpc4 pc4 0 {vdd*(floor(pu/16+0.03125) - 2*floor(pu/32+0.015625))}
Vpc5 pc5 0 {vdd*(floor(pu/32+0.015625) - 2*floor(pu/64+0.0078125))}
Vdc0 dc0 0 {vdd*(floor(pd+0.5) - 2*floor(pd/2+0.25))}
Vdc1 dc1 0 {vdd*(floor(pd/2+0.25) - 2*floor(pd/4+0.125))}
Vdc2 dc2 0 {vdd*(floor(pd/4+0.125) - 2*floor(pd/8+0.0625))}
Vdc3 dc3 0 {vdd*(floor(pd/8+0.0625) - 2*floor(pd/16+0.03125))}
Vdc4 dc4 0 {vdd*(floor(pd/16+0.03125) - 2*floor(pd/32+0.015625))}
Vdc5 dc5 0 {vdd*(floor(pd/32+0.015625) - 2*floor(pd/64+0.0078125))}
Xd in oe odt pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 out vdd 0 vddq 0 drv
Xs out pad 0 pad_strap
Vpad pad 0 {vddq/2}
* current tolerance 100 pA, as tb/blocks/drv.sp (Newton failing at long steps with the codes tied)
.option abstol=1e-10
* static windows: steps up to 5 ps, as tb/blocks/drv.sp
.tran 0.5p 1.4n 0 5p
.control
run
* currents averaged over each window's last 150 ps, as tb/blocks/drv.sp
meas tran ipu avg i(vpad) from=0.84n to=0.99n
meas tran ipd avg i(vpad) from=1.24n to=1.39n
let drv_r_pu_ohm = (vddq_c/2)/ipu
let drv_r_pd_ohm = (vddq_c/2)/(-ipd)
meas tran vout_pu avg v(out) from=0.84n to=0.99n
meas tran vout_pd avg v(out) from=1.24n to=1.39n
let drv_out_r_pu_ohm = (vddq_c - vout_pu)/ipu
let drv_out_r_pd_ohm = vout_pd/(-ipd)
* the codes as the deck read them back from its own sources, for the bench to check
let code_pu = (v(pc0)[0] gt 0.1) + 2*(v(pc1)[0] gt 0.1) + 4*(v(pc2)[0] gt 0.1) + 8*(v(pc3)[0] gt 0.1) + 16*(v(pc4)[0] gt 0.1) + 32*(v(pc5)[0] gt 0.1)
let code_pd = (v(dc0)[0] gt 0.1) + 2*(v(dc1)[0] gt 0.1) + 4*(v(dc2)[0] gt 0.1) + 8*(v(dc3)[0] gt 0.1) + 16*(v(dc4)[0] gt 0.1) + 32*(v(dc5)[0] gt 0.1)
echo "drv_r_pu_ohm = $&drv_r_pu_ohm"
echo "drv_r_pd_ohm = $&drv_r_pd_ohm"
echo "drv_out_r_pu_ohm = $&drv_out_r_pu_ohm"
echo "drv_out_r_pd_ohm = $&drv_out_r_pd_ohm"
echo "code_pu = $&code_pu"
echo "code_pd = $&code_pd"
echo "deck_done = 1"
.endc
.end
