* drv: level above: the 40 ohm driver, predrv + six 240 ohm legs in parallel. DQ, write DQS (on a clock
* pattern) and ODT (odt = 1: the pull-down legs on the pull-down code, to VSSQ).
* The six legs share every gate line and the pad, so they sit at the same voltages: one drv_leg instance
* with mult=6 is the six legs in parallel (devices and wire loads times six) at a sixth of the nodes and
* device evaluations, which keeps the lane and its aggressor instances light. The pad's 200 fF of pad and
* ESD belongs to the channel model, not to drv.
* mult (default 1): this many drivers in parallel on one pad, for aggressors that share a pattern
* (DR-11). It is a parameter and not the instance's m= because ngspice does not carry an X line's m= to
* the OSDI (N) devices inside a subcircuit; every device and capacitor in predrv and drv_leg carries
* m={mult} instead.
* pc0..pc5, dc0..dc5: the pull-up and pull-down codes, static, from the byte's code bus (spice/codereg.sp,
* one per byte, which loads them under DR-9 and drives all 18 pre-drivers of the byte).
* Decks .include this file; predrv and drv_leg (and codereg, where a deck loads codes) are leaf blocks
* in signoff's netlist.
.subckt drv in oe odt pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 pad vdd vss vddq vssq mult=1
* pre-driver: code gating, gate drive for all six legs
Xpre in oe odt pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 vdd vss predrv mult={mult}
* six 240 ohm legs in parallel: 240 / 6 = 40 ohm
Xleg gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 pad vddq vssq drv_leg mult={6*mult}
.ends drv
