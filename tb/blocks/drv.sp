drv: the 40 ohm driver (predrv + six legs) at code 24: pull-up, pull-down and ODT impedance at VDDQ/2
* Code 24 (011000) on both sides, tied at the code inputs: the codes are static levels from the byte's
* code register (spice/codereg.sp, whose loading tb/blocks/predrv.sp checks). The pad is held at VDDQ/2
* while the driver pulls up (oe = 1, in = 1), pulls down (oe = 1, in = 0), and terminates (oe = 0,
* odt = 1); each impedance is read at the end of its 400 ps window, when the gates have settled.
*   PU: R = (VDDQ - VDDQ/2) / I     PD and ODT: R = (VDDQ/2) / I
.include spice/drv.sp
.csparam vddq_c = {vddq}
.param tr = 33p
Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}
Voe oes 0 pwl(0 0 {0.6n} 0 {0.6n+tr} {vdd} {1.4n} {vdd} {1.4n+tr} 0)
Roe oes oe 100
Vin ins 0 pwl(0 0 {0.6n} 0 {0.6n+tr} {vdd} {1.0n} {vdd} {1.0n+tr} 0)
Rin ins in 100
Vodt odts 0 pwl(0 0 {1.4n} 0 {1.4n+tr} {vdd})
Rodt odts odt 100
* code 24 = 011000 on both sides: bits 3 and 4 at VDD
Xd in oe odt 0 0 0 vdd vdd 0 0 0 0 vdd vdd 0 pad vdd 0 vddq 0 drv
Vpad pad 0 {vddq/2}
* Current tolerance 100 pA (ngspice's default 1 pA): with codes tied and no register clock, the deck spent
* 799 CPU-s at ff_cold against 3 at tt (Newton failing at long steps, as in the lane, doc/failures.md)
.option abstol=1e-10
* static windows: steps up to 5 ps (the averaged currents agree with a 0.5 ps run to 0.01%)
.tran 0.5p 1.8n 0 5p
.control
run
* currents are averaged over the window's last 150 ps: a switching event leaves the trapezoidal
* integration with a small current that flips sign from step to step and does not decay
meas tran ipu avg i(vpad) from=0.84n to=0.99n
meas tran ipd avg i(vpad) from=1.24n to=1.39n
meas tran iodt avg i(vpad) from=1.64n to=1.79n
let drv_r_pu_ohm_c24 = (vddq_c/2)/ipu
let drv_r_pd_ohm_c24 = (vddq_c/2)/(-ipd)
let drv_r_odt_ohm_c24 = (vddq_c/2)/(-iodt)
echo "drv_r_pu_ohm_c24 = $&drv_r_pu_ohm_c24"
echo "drv_r_pd_ohm_c24 = $&drv_r_pd_ohm_c24"
echo "drv_r_odt_ohm_c24 = $&drv_r_odt_ohm_c24"
echo "deck_done = 1"
.endc
.end
