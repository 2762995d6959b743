wrmodel_drv: the driver's pad edges for the write model (model/wr_drv.sv), at the codes pu and pd
* spice/drv.sp (pre-driver and six legs) at the pull-up and pull-down codes pu, pd (parameters given by the
* bench; no default, so a run without them fails), quiet supplies, into the channel's input as the
* pre-driver's deck loads it: 40 ohm to ground and the pad's 200 fF (x cfac), behind the pad strap and its
* via arrays as in the lane (spice/pad_strap.sp, from the driver's output to its pad).
* The data input comes from a bench source with 20 ps 20-80% edges through 100 ohm: low, then two isolated
* pulses of 4 UI (rises at 0.8 and 1.8 ns, falls at 1.3 and 2.3 ns), every edge 500 ps from the next so that
* each settles. oe rises at 0.3 ns, odt stays low. Vsense measures the current into the load.
* lofzq/wr_model.py turns the pad's voltage and current into the driver's share of pull-up at each instant
* (its edge tables), so the model's driver is the driver with its strap, and the channel's responses
* (tb/wrmodel_chan.sp) start at the pad as before.
.include spice/drv.sp
.include spice/wire.sp
.include spice/pad_strap.sp
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}
.param tr = 33.3p
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Voe oes 0 pwl(0 0 {0.3n} 0 {0.3n+tr} {vdd})
Roe oes oe 100
Vin ins 0 pwl(0 0 {0.8n-tr/2} 0 {0.8n+tr/2} {vdd} {1.3n-tr/2} {vdd} {1.3n+tr/2} 0 {1.8n-tr/2} 0 {1.8n+tr/2} {vdd}
+ {2.3n-tr/2} {vdd} {2.3n+tr/2} 0)
Rin ins in 100
Vodt odt 0 0
* code bits: bit k of c is floor(c / 2^k) - 2 floor(c / 2^(k+1)), as tb/zqmodel_drv.sp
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
Vsense pad padl 0
Rl padl 0 40
Cl padl 0 {200f*cfac}
* current tolerance 100 pA, as tb/blocks/drv.sp (Newton failing at long steps with the codes tied)
.option abstol=1e-10
* steps of at most 1 ps: the model samples the edges every 6.25 ps
.tran 0.5p 2.7n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
let i_pad = i(vsense)
wrdata wrmodel_drv.txt v(in) v(pad) i_pad
echo "wrdrv_vdd = $&vdd_c"
echo "wrdrv_vddq = $&vddq_c"
echo "deck_done = 1"
.endc
.end
